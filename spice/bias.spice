* ==========================================================================
* bias.spice : constant-gm reference, mirrored sinks, VCM and VG
* ==========================================================================

.subckt bias VDD VSS VCM VG IB_LNTA IB_TIAI IB_TIAQ IB_DET

* --------------------------------------------------------------------------
* Beta-multiplier core
* --------------------------------------------------------------------------
XMn1   nref nref VSS  VSS  sky130_fd_pr__nfet_01v8 w=4  l=2 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 10 uA diode, unit of every sink below
XMn2   pref nref nsrc VSS  sky130_fd_pr__nfet_01v8 w=16 l=2 nf=8 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ four times XMn1, sets gm = 1/Rref
XMp1   nref pref VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ lvt keeps XMn2 in saturation at ss_cold
XMp2   pref pref VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=2 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ matched to XMp1

* Same resistor type as the TIA feedback, so RF over the LNTA input resistance tracks
XRref  nsrc VSS  VSS  sky130_fd_pr__res_high_po w=1 l=24

* --------------------------------------------------------------------------
* Start-up
* --------------------------------------------------------------------------
* With no current in the core, kick stays high and XMst pulls pref down.
* Once nref rises, XMsn holds kick low and XMst is off.
XMsp   kick VSS  VDD  VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak pull-up, under 0.5 uA
XMsn   kick nref VSS  VSS  sky130_fd_pr__nfet_01v8 w=2  l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 5 uA when running, overrides XMsp
XMst   pref kick VSS  VSS  sky130_fd_pr__nfet_01v8 w=1  l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ start-up device

* Bleed nref to ground. In weak inversion the core's loop gain is the 4:1
* ratio, so leakage alone would start it; the bleed makes zero current a
* stable state and leaves start-up to XMst.
XRbl   nref VSS  VSS  sky130_fd_pr__res_high_po w=0.35 l=1000

* --------------------------------------------------------------------------
* Current sinks, 10 uA each
* --------------------------------------------------------------------------
XMo1   IB_LNTA nref VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ copy of XMn1
XMo2   IB_TIAI nref VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ copy of XMn1
XMo3   IB_TIAQ nref VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ copy of XMn1
XMo4   IB_DET  nref VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ copy of XMn1

* --------------------------------------------------------------------------
* VCM divider
* --------------------------------------------------------------------------
* VCM drives only gates, so its divider can be weak
XRc1   VDD  VCM  VSS  sky130_fd_pr__res_high_po w=0.35 l=100
XRc2   VCM  VSS  VSS  sky130_fd_pr__res_high_po w=0.35 l=100
XCvcm  VCM  VSS  sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* --------------------------------------------------------------------------
* VG from a switch replica
* --------------------------------------------------------------------------
* XMvg is a switch device (L = 0.15 um) run at 3.0 uA per square, so VG
* follows the switch threshold over process and temperature. The density
* sits well above the threshold's 10 nA per square because the drawn
* mixer's gate wiring and the rounded edges of a real LO take 1.5 to 2
* points off the schematic's windows. Its low resistance also takes the
* charge that the LO coupling capacitors pump into VG at LO start.
XMg    VG   pref VDD  VDD  sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=8 ad=9.28 as=9.28 pd=64.58 ps=64.58  $ four times XMp2, 40 uA
XMvg   VG   VG   VSS  VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ VG 0.83 V at tt
XCvg   VG   VSS  sky130_fd_pr__cap_mim_m3_1 w=40 l=40

.ends bias
