* ==========================================================================
* mixer_wells.spice : well junctions of one drawn mixer
* ==========================================================================
* Magic's kit rules extract no p-well to deep n-well diode, so these
* junctions sit outside the drawn mixer, one instance beside each mixer.

.subckt mixer_wells VB1 VB2 VBR VDD VSS

* --------------------------------------------------------------------------
* P-well to deep n-well, one per switch half
* --------------------------------------------------------------------------
* Each half sits in a 4.03 x 6.24 um p-well, the opening between the n-well
* strips and the deep n-well's ring (A = 25.15 um2, P = 20.54 um). The kit's
* pw2dn card scales a 900e-12 ohm series resistance by the area given in
* um2, which makes a 4e10 S branch that swamps the body nets' 25 kohm source
* in double precision and moves them by tens of mV. The area is therefore
* given as 0.0005 um2 and its capacitance moved into the perimeter,
* perim = P + 0.922 A, the kit's ratio of area to sidewall capacitance near
* 1.2 V of reverse bias.
xwa1 VB1 VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=0.0005 perim=43.73
xwa2 VB1 VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=0.0005 perim=43.73
xwb1 VB2 VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=0.0005 perim=43.73
xwb2 VB2 VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=0.0005 perim=43.73
xwc1 VBR VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=0.0005 perim=43.73
xwc2 VBR VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=0.0005 perim=43.73
xwd1 VBR VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=0.0005 perim=43.73
xwd2 VBR VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=0.0005 perim=43.73

* --------------------------------------------------------------------------
* Dummy p-wells
* --------------------------------------------------------------------------
* The dummy at each end of the row sits in a 4.135 x 6.24 um p-well tied to
* VSS. It joins two supplies, so the series-resistance trap does not matter.
xwdummy1 VSS VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=25.8 perim=20.75
xwdummy2 VSS VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=25.8 perim=20.75

* --------------------------------------------------------------------------
* Deep n-well to substrate
* --------------------------------------------------------------------------
* 54 x 8.3 um under the row, which also joins two supplies.
xdeep_nwell VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=448.2 perim=124.6

.ends mixer_wells
