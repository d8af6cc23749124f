Ring oscillators
================

Reatio has three ring oscillators on the always-on supply. The compared ring (CRO) is the time base that every count is made in. The thyristor reference ring (RRO2) has a delay that falls with temperature while following the CRO over supply, so R2 = 8 T_RRO2 / T_CRO tracks temperature and rejects supply. The MOS-capacitor reference ring (RRO1) has a delay that moves with supply more steeply than the CRO while following it over temperature, so R1 = 16 T_RRO1 / T_CRO tracks supply.

Every ring is a subcircuit with the same ports and is drawn as a cell of its own in the oscillator core (``doc/layout.rst``). It oscillates while ``en`` is high. Its ring node parks high while ``en`` is low, and ``out``, taken through an inverting three-stage buffer (``reatio_ringbuf``, 0.6/0.3, 1.2/0.6 and 2.4/1.2 um) inside the cell, parks low. The buffer isolates the ring from its load and gives the logic a sharp edge at every trip point.

==========  =========  ==========================================================
Port        Direction  Description
==========  =========  ==========================================================
en          in         enable from a kit cell; low parks the ring
out         out        buffered ring output; CRO drives the prescaler's clock root, RRO1 and RRO2 the clock input of one kit clock gate each
vdd, vss    supply     always-on core supply
==========  =========  ==========================================================

Compared ring
-------------

``reatio_cro`` (``netlist/cro.sp``) is one enable NAND2 (``reatio_nand2``) and four inverters (``reatio_inv``). Each of the five nodes carries a 1.5 um by 1.5 um cap_cmim, so the CRO follows the MIM capacitor corner as RRO2 does. The inverters have L = 0.38 um, which sets a stage delay of 167 ps at typical and 122 ps at ff, 1.32 V, 0 C. The long channel also gives the CRO a period that rises by about 0.2 %/C, which adds to the slope of R2. The pull-up is three times the pull-down width. That ratio balances the supply slope of R2 at the sf and fs corners.

Thyristor reference ring
------------------------

``reatio_rro2`` (``netlist/rro2.sp``) is one enable NAND2 and six thyristor cells (``reatio_thyr``) fed by one bias generator (``reatio_thyrbias``). The cell follows the idea of the thyristor delay cell in the thesis "An All-Digital Temperature Sensor with Process and Voltage Variation Tolerance for IoT Applications" (Chapter 2, section 2.4). The delay comes from a current source whose drain current rises with temperature.

When ``in`` rises, the footer M2 turns on and the current source M3 ramps ``out`` down from vdd through a 10.1 um by 10.1 um cap_cmim. When ``out`` has fallen by about one PMOS threshold, M5 turns on and pulls ``y`` up, M4 pulls ``out`` down, and the pair regenerates into a sharp edge. When ``in`` falls, M1 resets ``out`` to vdd at once and M2 removes every pull-down, so the reset never fights the latch. The pull-down of ``y`` goes through M7, which carries a fixed share of the bias current. M5 therefore fires at a fixed overdrive, so the firing point does not follow vdd. The cell is inverting, and each half period holds three slow ramps and three fast resets, so the duty cycle stays near 50%.

The bias generator runs about 8 uA from vdd through two rppd resistors (69 um and 56 um, 0.5 um wide) into the diode M4, which mirrors a fifth of it into every M3. The ramp current therefore scales as (vdd - Vgs) / R. Its supply slope matches the CRO, and it rises with temperature as Vgs falls, which gives the negative slope of R2. The diode has five fingers of the M3 width, so the mirror ratio holds at the process corners. While ``en`` is low, M6 of the bias generator holds ``bias`` at vdd, and its switch M3 and footer M5 open the resistor path. Every cell then settles to a static state and no current flows. The diode runs at five times the cell current, so ``bias`` settles within a nanosecond of enable and the first half period is within 1% of the steady one.

MOS-capacitor reference ring
----------------------------

``reatio_rro1`` (``netlist/rro1.sp``) is nine ``reatio_mcnand`` stages, the first with ``en`` on its second input and the others with vdd. Each stage is a NAND2 loaded with two 4.6 um by 4.6 um lv MOS capacitors that are never inverted: an NMOS with source and drain at vdd, and a PMOS with source and drain at vss. Their depletion capacitance falls as the swing grows, so the stage delay falls faster with supply than an inverter delay. The pull-up is a long PMOS (0.15 um by 0.5 um) and the pull-down a short NMOS stack (0.3 um by 0.13 um). The long pull-up adds a positive temperature slope that cancels the negative one of the short pull-down, so R1 stays within 0.04 %/C of flat.

Wire loads
----------

The three rings are drawn, and every bench simulates them from their extraction (wiring capacitance only, ``doc/layout.rst``), so their netlists carry no wire estimates. The core's own nets (``ring_en``, and the ring outputs to the prescaler and to the logic) carry 2 to 4 fF estimates in ``netlist/core.sp``.

Benches
-------

Each bench is a Tcl command that simulates each ring on its own, with its own maximum step, through ``benches/rings/ringsim.tcl``. The supply is fed through 1 ohm, ``en`` comes from an ideal 100 ps pulse through one sg13g2_buf_1 on vdd, and ``out`` drives what the IP puts there, with a 2 fF wire: the prescaler's clock root (CRO) or one sg13g2_lgcp_1 clock input (RRO1, RRO2), on a separate bench supply. The startup bench instead times the three rings inside the whole core from the IP's en pin, through the power switch and the always-on gate. Each run lasts a number of estimated periods of its corner (12 for the CRO, 3.4 for the references) and is run again twice as long if fewer than three steady rising edges result. Periods, half periods and currents are taken after the start-up edge.

================  =================================================================  ==================================
Bench             Figure                                                             Extra figures
================  =================================================================  ==================================
resolution        ``c_per_lsb`` = 5 / abs(R2(T + 5) - R2(T)) at the corner's T       r2, r2_slope_pct_per_c, cro_mhz, rro2_ns, cro_ua, rro2_ua, rro2_half_cro_periods
startup           ``slowest_ns``, the slowest ring's time from ``en`` rising (50% at the buffer input) to the first edge after which every half period is within 5% of the steady one of its kind   per-ring start-up, periods, currents, shortest reference half periods in CRO periods
supply_rejection  ``r2_error_c``, the spread of R2 over 1.08, 1.2 and 1.32 V divided by its slope in counts per C at 1.2 V   R2 at each supply, r2_supply_per_v, r2_counts_per_c
================  =================================================================  ==================================

``benches/rings/sweep.tcl`` is a characterisation command for while you work. It runs all three rings at 1.08, 1.2 and 1.32 V and 0, 27 and 85 C and prints R1, R2 and their coefficients. Run it with ``signoff sim CONFIG ringsweep`` from a configuration that lists it as a command bench. ``REATIO_STEP_SCALE=0.5`` in the environment halves every step for the step-halving check.

Each figure line names its source. Every figure in this note comes from the drawn and extracted rings, with the other blocks on the schematic, run with ``signoff sim`` or ``signoff run`` at the sign-off corners.

Measurement package
-------------------

``scripts/ringmeasure.tcl`` provides package ``ringmeasure``. Every proc raises an error on missing, empty or non-numeric input. Times are in seconds.

================================================  ==============================================================
Proc                                              Returns
================================================  ==============================================================
``read_table path``                               dict of columns from an ngspice wrdata file written with ``wr_singlescale`` and ``wr_vecnames``
``column table name``                             one column
``crossings times values level rise|fall``        interpolated crossing times
``after edges time``                              the edges at or after a time
``mean_period edges``                             mean period of same-direction edges
``edges rises falls``                             time and direction pairs in time order, checked to alternate
``half_periods rises falls``                      start time, ``high`` or ``low``, and length of each half period
``settle_time rises falls start tolerance``       time from start to the first edge after which every half period is within tolerance of the last one of its kind, with at least four half periods after it
``mean_between times values from to``             trapezoidal mean of a waveform over a span
``ratio window reference_period cro_period``      R in counts
``per_count step count_low count_high``           degrees per count, in either order
``shortest values``, ``slowest values``           the smallest and the largest value
================================================  ==============================================================

``tests/ringmeasure.test`` checks the package on a square wave with known crossings (period 10 ns, high 6 ns, low 4 ns), on constructed start-up edges, and on a garbled, a short, a headerless and a missing table. Run it with ``tclsh tests/ringmeasure.test``.

Results
-------

These figures come from ``signoff sim`` runs of the three benches and of the sweep on the schematic, at the five sign-off corners and over the 16 fixed-seed mismatch samples where a row asks for them.

==========================================  ===========================  =========================
Figure                                      Result                       Budget or row
==========================================  ===========================  =========================
CRO frequency, typical                      597.6 MHz                    600 MHz
CRO frequency, ff, 1.32 V, 0 C              821.9 MHz (stage 122 ps)     900 MHz or less, stage 100 ps or more
CRO current, typical                        64.4 uA                      80 uA
RRO2 period, typical                        123.8 ns                     130 ns
RRO2 current, typical                       20.9 uA                      50 uA
RRO1 period, typical                        73.4 ns                      70 ns
RRO1 current, typical                       11.6 uA                      50 uA
R2, typical                                 591.7                        620
R2 slope over 0 to 85 C, every corner      -0.43 to -0.52 %/C           -0.35 to -0.6 %/C
R2 local slope at 0 and 85 C, every corner  -0.41 to -0.56 %/C           -0.35 to -0.6 %/C
R2 supply coefficient, every corner         -0.080 to +0.011 /V          0.15 /V or less
R2 at ss, ff, sf, fs (1.2 V, 27 C)          +33%, -26%, -4.6%, +4.9%      within 12%
R1 supply coefficient, every corner         -0.53 to -0.77 /V            0.3 /V or more
R1 temperature coefficient, every corner    -0.036 to +0.006 %/C         0.05 %/C or less
resolution, every corner, 0 and 85 C        0.28 to 0.56 C/LSB           1.0 C/LSB (row resolution)
resolution, 16 samples, 0 and 85 C          0.29 to 0.46 C/LSB           1.0 C/LSB (row resolution_mismatch)
startup, slow, 16 samples                   1.33 to 1.63 ns              50 ns (row startup)
supply_rejection, every corner, 27 C        1.7 to 4.0 C                 5 C (stretch row)
shortest RRO2 half period                   19.6 CRO periods (fast, 85 C)   16
shortest RRO1 half period                   18.2 CRO periods (fast, 85 C)   16
==========================================  ===========================  =========================

R2 ranges from 316 (fast, 85 C) to 875 (slow, 0 C). A fine conversion at the slow corner therefore counts about 2625 per domain, inside 12 bits but 1% above the 2600 budget. The R2 process spread misses its budget at ss and ff. At 1.2 V and 27 C the MOS corner alone moves R2 by +17.8% (ss) and -16.3% (ff). The wcs resistor corner adds 6.8% and the wcs capacitor corner 5.8%, because the ramp current follows the resistor and the ramp follows the MIM capacitor fully, while the CRO follows the capacitor only in part. The locked rows that depend on the spread (resolution, half period, counter width) are met, and the calibration removes the offset. R2 at typical and the RRO2 period sit 5% below their budgets, and R2 at fast, 85 C sits below the 370 that the plan allows. Resolution there is still 0.56 C/LSB.

Checks outside the corners
--------------------------

These single runs were made at crossings that the specification's ranges allow, with the three rings drawn and extracted, by ``benches/resolution.tcl`` and ``benches/startup.tcl`` (start-up timed from the IP's en pin) driven by hand-written corner headers. No ring stopped, and every figure stays inside its row.

==================================  ============  =========  ====================  ==============
Crossing                            c_per_lsb     R2         shortest half (CRO)   slowest start
==================================  ============  =========  ====================  ==============
ff, bcs, 1.08 V, 85 C               0.395         444.0      21.3 (RRO1)           4.50 ns
ff, bcs, 1.08 V, 0 C                0.321         682.7      22.2 (RRO1)           4.07 ns
ss, bcs passives, 1.08 V, 0 C       0.306         891.1      26.4 (RRO1)           6.36 ns
ff, wcs passives, 1.32 V, 85 C      0.296         552.2      18.1 (RRO1)           3.70 ns
ss, wcs, 1.32 V, 85 C               0.281         833.3      21.0 (RRO1)           4.80 ns
==================================  ============  =========  ====================  ==============

With ``en`` low at ff, 1.32 V, 85 C the rings draw 34 nA (CRO), 12 nA (RRO1) and 143 nA (RRO2), each with its enable buffer. Most of the RRO2 figure is the leakage of the 8 um M5 devices of the three cells that park in reset.
