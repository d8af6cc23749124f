# Reatio

Reatio is an on-die temperature sensor IP for a CMOS image sensor on IHP SG13G2. It digitises the die temperature for per-frame dark-current and black-level correction, and it rejects the sensor's noisy 1.08 to 1.32 V core supply by relative reference modeling: it measures ratios of ring-oscillator periods and needs no bandgap. A fast conversion of 4 us or less fits in line blanking. A fine mode with a twelve-times-longer window gives finer codes. The host turns the raw codes into temperature and supply with a nine-point calibration.

The sensor is built at transistor level in sg13_lv devices. Leaf cells are xschem schematics in `cells/`, the levels above them are SPICE in `netlist/`, the three rings are drawn in Magic by `layout/osc.tcl`, and the conversion logic is SystemVerilog in `rtl/`.

```
 en ─┬─────────────────────────────────────────────────────────────────┐
     ▼                                                                 ▼
 header, discharge, rail-good ── vdd_sw, rail_good ──► conversion logic (on vdd_sw)
     │ always on                                       clk gated and outputs isolated
     ▼                                                 by en and rail_good (always on)
 ring_en = en · rail_good · /stop (always-on gate)       │
     │                                                   │ 4 count domains, one shared
     ▼                                                   │ counter of q1 periods
 drawn core: CRO ──► buffer ─► TSPC ÷4 ── q1, q2, q1b, q2b (matched drivers) ──►│
             RRO1 NAND + MOS caps ─► buffer ── rro1 ─► clock gate ─►│ references
             RRO2 thyristor cells ─► buffer ── rro2 ─► clock gate ─►│ gated on all armed
          ◄── stop ──────────────────────────────────────────────────┘◄── fine, clk (50 MHz)
                                                           r1[15:0], r2[15:0], done ──►
```

The compared ring (CRO) of plain inverters is divided by four into four clocks whose rising edges fall on four successive CRO edges, and four count domains, one on each clock, count the CRO over 8 periods of RRO2 and 16 periods of RRO1 (fast mode). R2 = 8 · T_RRO2 / T_CRO falls with temperature because the thyristor-style cells of RRO2 speed up when hot, while a common supply shift cancels in the ratio. R1 = 16 · T_RRO1 / T_CRO tracks the supply because the MOS-capacitor load of RRO1 makes its delay move with supply more steeply than an inverter's. All three rings start from en through the always-on gate, each drives its output through a buffer inside its drawn cell, and each reference enters the logic through a clock gate that opens once every domain has armed.

![Oscillator core layout](doc/layout.png)

The drawn oscillator core, `reatio_osc` (RRO1, CRO, RRO2 from left to right, 250.6 um by 21 um), as written by `make layout` and drawn by `make layout-picture`.

| Cell | Area | Extracted wiring capacitance | Stage nodes |
|---|---|---|---|
| reatio_cro | 34.0 x 21.0 um, 714 um² | 22.2 fF | 3.1 to 4.2 fF a node |
| reatio_rro1 | 72.0 x 21.0 um, 1512 um² | 111.2 fF | 10.2 to 11.4 fF a node |
| reatio_rro2 | 144.6 x 21.0 um, 3037 um² | 134.2 fF | 6.7 to 12.3 fF a node |
| reatio_osc | 250.6 x 21.0 um, 5263 um² | 266.7 fF | |

The wiring figures are the sums of the extracted wiring capacitors of each cell (`signoff extract`), without device capacitance; `doc/layout.rst` has them node by node, with the floorplan, the matching choices and the rule checks.

@@RESULTS@@

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | core supply 1.08 to 1.32 V |
| en | in, asynchronous | high runs one conversion, low is power-down and clears everything |
| fine | in | 0 fast, 1 fine, stable from en rising to done |
| clk | in | host clock, 50 MHz |
| done | out | high when r1 and r2 are valid, until en falls |
| r1[15:0], r2[15:0] | out | raw codes in CRO periods, 0 while done is low, all ones after a timeout |

## Getting started

The project needs the machine's EDA tools on PATH (ngspice 45 with d_cosim, xschem, Icarus Verilog, Yosys, Magic, KLayout), a Python with the klayout module as `PYTHON_EXE` (default `python3`), the IHP SG13G2 PDK under `$PDK_ROOT`, and the sign-off command `signoff`, the project's sign-off tool. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending`.

Run one fast conversion of the whole circuit at the typical corner, with the rings extracted, which prints r1, r2 and the conversion time among its figures:

    make convert

It builds the cells, the logic and the layout first, and @@CONVERTTIME@@

Build everything from source, run the unit tests and the project's layout rule checks, and run `signoff run` on every configuration in `signoff/`, one job a core:

    make test

@@TESTTIME@@ `.ci/run` installs the Debian packages that these use, checks the tools, calls `make test` from an empty HOME and prints the core count, the wall time and the CPU time.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | xschem leaf cells |
| netlist/ | SPICE above the leaves: rings, prescaler, power switch, analog core |
| rtl/ | conversion logic |
| benches/ | ngspice decks and command benches |
| scripts/ | measurement and netlist scripts |
| layout/ | Magic Tcl script of the oscillator core, the project's own rule checks |
| mk/ | make rules of the logic, layout and rule checks |
| flow/ | synthesis script |
| signoff/ | sign-off configuration, locked limits, pending list |
| tests/ | tcltest suites and their inputs |
| doc/ | design review and design notes |
