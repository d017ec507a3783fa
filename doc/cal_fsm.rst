.. ===========================================================================
.. cal_fsm.rst : datasheet section of the calibration logic
.. ===========================================================================

==========================
cal_fsm calibration logic
==========================

1 Operation
===========

cal_fsm trims the I-path IIP2 by a successive-approximation search on the 6-bit
body code CODE[5:0]. It runs from the 32 MHz clock CLK and is reset by RST_N,
which is active low and asynchronous. After reset it holds CODE at 32 and waits
for START.

Each search tries the bits from CODE[5] down to CODE[0]. For every bit the
trial code is the result so far with that bit set and the lower bits clear. The
bodies settle to the trial code and the detector is auto-zeroed with the
blocker off. DET_AZ is then released, the blocker is requested through BLK_ON,
and one DET_CLK pulse makes the comparator decide. A high DET_OUT means that the
trial code is above the null, because a higher code makes the blocker's DC
change at the I output more positive, so the bit is cleared. A low DET_OUT keeps
it. After CODE[0] the result is held on CODE, BLK_ON stays low and DONE is
asserted.

A new search starts only after reset or at a rising edge of START. START is
ignored while a search runs, and a START held high gives one search.

2 Ports
=======

The ports of cal_fsm are listed below. Every output is driven by a register of
its own, so none of them glitches when the state changes.

.. list-table::
   :header-rows: 1
   :widths: 15 10 10 65

   * - Port
     - Direction
     - Reset
     - Function
   * - CLK
     - in
     -
     - 32 MHz clock, rising edge active
   * - RST_N
     - in
     -
     - asynchronous reset, active low
   * - START
     - in
     -
     - starts a search at the first clock edge that samples it high after low
   * - DET_OUT
     - in
     -
     - comparator output, high when the I output rose after auto-zero
   * - CODE[5:0]
     - out
     - 32
     - body trim code to trim_dac, the trial code during a search and the
       result after it
   * - BLK_ON
     - out
     - 0
     - blocker request, high from the release of DET_AZ to the decision
   * - DET_AZ
     - out
     - 1
     - detector auto-zero, high while the blocker is off
   * - DET_CLK
     - out
     - 0
     - comparator clock, one clock period high for each bit
   * - DONE
     - out
     - 0
     - high from the end of a search until the next START

3 Registers
===========

The registers are listed below with their reset values. The step lengths are
parameters (SETTLE_CYCLES, AUTOZERO_CYCLES and BLOCKER_CYCLES), and the counter
is as wide as the longest step needs.

.. list-table::
   :header-rows: 1
   :widths: 18 10 12 60

   * - Register
     - Bits
     - Reset
     - Contents
   * - state
     - 3
     - IDLE
     - IDLE, SETTLE, AUTOZERO, BLOCKER, DECIDE or FINISHED
   * - count
     - 7
     - 0
     - cycles left in the present step, less one
   * - bit_index
     - 3
     - 5
     - bit under trial
   * - start_last
     - 1
     - 0
     - START at the previous clock edge, for the edge detector
   * - CODE
     - 6
     - 32
     - output register
   * - BLK_ON, DET_AZ, DET_CLK, DONE
     - 1 each
     - 0, 1, 0, 0
     - output registers

4 Timing
========

The steps of one bit are given below in cycles of the 32 MHz clock. They are the
parameter defaults.

.. list-table::
   :header-rows: 1
   :widths: 20 12 12 10 10 10 26

   * - Step
     - Cycles
     - Time
     - BLK_ON
     - DET_AZ
     - DET_CLK
     - Purpose
   * - settle code
     - 32
     - 1.00 us
     - 0
     - 1
     - 0
     - bodies settle to the trial code
   * - auto-zero
     - 128
     - 4.00 us
     - 0
     - 1
     - 0
     - detector stores the blocker-off level
   * - blocker on
     - 128
     - 4.00 us
     - 1
     - 0
     - 0
     - I output and both low-pass sections settle
   * - decide
     - 1
     - 31.25 ns
     - 1
     - 0
     - 1
     - comparator decides on the rising edge of DET_CLK

One bit takes 289 cycles (9.03 us). DONE rises 1734 cycles (54.19 us) after the
clock edge that samples START. CODE, BLK_ON and DET_AZ change together at the
clock edge that ends a decision.

DET_OUT is read at the clock edge that ends the DET_CLK pulse, one period
(31.25 ns) after DET_CLK rises, and must be settled by then. It is ignored at
every other edge, so the comparator's output may be unknown before its first
decision.

5 Verification
==============

The search bench runs cal_fsm around the real-number model of the I path, with
one compiled model for each parameter set. It compares the searched code with
an exhaustive sweep of the model's blocker DC change, where the best code has
the least magnitude and a miss is more than one code away. It also checks the
order of blocker, auto-zero and decision in every bit, exactly one DET_CLK pulse
for each of six bits, the trial codes, the kept and cleared bits against
DET_OUT, and that CODE, DONE and BLK_ON hold for 500 cycles after DONE. Each set
is searched twice, the second time from a new START.

The reset test drives DET_OUT unknown except while DET_CLK is high, and fails
on any unknown output at any clock edge after reset is released. It checks the
reset values at power-up, after release, before START, and under a reset
asserted between clock edges in mid-search.

The bench runs on three groups of parameter sets. model_stub holds block
figures typed from the tt block runs, and the null_* sets are hand-made test
inputs that place the null across the code range. The seed_01 to seed_20 sets
are the parameter files that the trim bench wrote for its 20 fixed-seed samples
at tt, copied whole by ``tests/cases/make_model_seeds.py`` (``make model_seeds
TRIM_RUN=<run>/spec/trim``). Each copy names its trim run and sample on its
first line, so a new trim run regenerates them.

The search lands one code below the best one where the null lies in the upper
half of a code, which the specification allows. Such a search is printed as a
miss and counted in the bench's search_misses figure, and is not a failed check.

The searches on the hand-made sets are listed below.

.. list-table::
   :header-rows: 1
   :widths: 34 14 16 18 18

   * - Set
     - Null code
     - Step (uV)
     - Searched code
     - Best code
   * - model_stub
     - 23.5
     - 63.9
     - 23
     - 23
   * - null_0p2
     - 0.2
     - 63.9
     - 0
     - 0
   * - null_31p5
     - 31.5
     - 20.0
     - 31
     - 31
   * - null_32p5
     - 32.5
     - 120.0
     - 32
     - 33
   * - null_47p6
     - 47.6
     - 8.0
     - 47
     - 48
   * - null_62p8
     - 62.8
     - 40.0
     - 62
     - 63

The searches on the seed sets are listed below, with the codes that the trim
bench found for the same sample in run L3 (the records, section 6.1), from which the
sets were written. The step is the trim bench's mean DC change per code. The two benches agree
at every seed, and 12 of the 20 searches land one code below the best one.

.. list-table::
   :header-rows: 1
   :widths: 20 14 16 16 17 17

   * - Set
     - Step (uV)
     - Searched code
     - Best code
     - Trim bench searched code
     - Trim bench best code
   * - seed_01
     - 54.9
     - 30
     - 31
     - 30
     - 31
   * - seed_02
     - 53.5
     - 33
     - 34
     - 33
     - 34
   * - seed_03
     - 44.6
     - 34
     - 35
     - 34
     - 35
   * - seed_04
     - 52.6
     - 25
     - 26
     - 25
     - 26
   * - seed_05
     - 52.9
     - 33
     - 33
     - 33
     - 33
   * - seed_06
     - 53.5
     - 32
     - 33
     - 32
     - 33
   * - seed_07
     - 52.5
     - 34
     - 34
     - 34
     - 34
   * - seed_08
     - 45.1
     - 30
     - 31
     - 30
     - 31
   * - seed_09
     - 50.8
     - 23
     - 23
     - 23
     - 23
   * - seed_10
     - 49.0
     - 37
     - 38
     - 37
     - 38
   * - seed_11
     - 57.4
     - 28
     - 29
     - 28
     - 29
   * - seed_12
     - 50.1
     - 33
     - 33
     - 33
     - 33
   * - seed_13
     - 45.6
     - 31
     - 32
     - 31
     - 32
   * - seed_14
     - 46.5
     - 27
     - 28
     - 27
     - 28
   * - seed_15
     - 50.1
     - 35
     - 35
     - 35
     - 35
   * - seed_16
     - 50.2
     - 37
     - 37
     - 37
     - 37
   * - seed_17
     - 51.7
     - 25
     - 26
     - 25
     - 26
   * - seed_18
     - 53.1
     - 32
     - 32
     - 32
     - 32
   * - seed_19
     - 49.9
     - 34
     - 35
     - 34
     - 35
   * - seed_20
     - 50.4
     - 31
     - 31
     - 31
     - 31

The results of the logic and flow benches are given below. The flow is the
stock OpenROAD flow on sky130hd with a 5% derate, and the slack is the worst of
the ss_n40C_1v60 and ff_n40C_1v95 libraries, each timed alone on the routed
block with its extracted parasitics.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Figure
     - Value
     - Conditions
   * - failed checks
     - 0
     - 26 parameter sets and the reset test
   * - search misses
     - 30
     - searches one code from the best, of 52
   * - setup slack
     - 21.753 ns
     - slow library, 31.25 ns period
   * - hold slack
     - 0.295 ns
     - fast library
   * - routing and antenna violations
     - 0
     - detailed route and antenna check
   * - instances
     - 209
     - 27 flip-flops and 46 taps, 1739 um2, 80 x 80 um die

LVS and KLayout DRC of the block are not run, because the flow's LVS step fails
as installed on sky130hd.
