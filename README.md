# CUSP

CUSP is a hard-macro inductorless balun LNA for sub-GHz telemetry receivers, 400 to 960 MHz, on
SKY130 at 1.8 V (1.62 to 1.98 V, -40 to 85 C). It takes a 50 ohm single-ended input, AC-coupled
off chip, and drives a passive mixer differentially. A common-gate stage (M1) sets the match and a
common-source stage (M2) of about twice its transconductance senses the same input, so the noise
and distortion of M1 cancel in the differential output. Both loads are pfet_01v8 current sources.
Each is split into a plain slice and a boosted slice, driven in double feedforward: a
current-fed inverter of gain -2.5 (ff_hot) to -3.0 (ss_cold), as the extracted ac runs of the
signoff run print it, drives the common-gate boosted slice, and the input drives the common-source
boosted slice at unity. Most of the common-gate load is a supply slice (M3c) whose gate is held
to VSS in band, so supply ripple reaches OUTP as it reaches OUTN through the common-source boosted
slice, and leaves as common mode. A five-transistor OTA holds the output common
mode at 0.8 V made from the bias current in res_high_po. A wake-up sequencer on sky130_fd_sc_hd,
clocked at 32 MHz, runs fast-charge, settle and clamp release, and raises READY. For strong-signal
sites GAIN_LO selects a low-gain mode, 11.0 to 12.4 dB lower, with the match kept: a differential
shunt closes between the outputs, the common-source side's west cells are opened at their
sources, and a second diode load lowers the inverter's gain, so that the boosted common-gate slice
swings less.

```
                                   VDD
            +------------+---------+---------+------------+
    CMG --| M3a  G3B --| M3b             M4b |-- G4B  M4a |-- CMG
    G3A --| M3c (supply slice)
            +-----+------+                   +------+-----+
                  |                                 |
    OUTP ---------+---- Rs1 ---+--- Rs2 ------------+--------- OUTN
                  |            |                    |
          VCG --| M1         MID: Cmid, OTA     M2 |-- G2
                  |                                 |
    RFIN ---------+                                VSS
                  |
          VB5 --| M5, 291 ohm to VSS

    RFIN -> Cin -> inverter (lvt, 0.9 mA fed) -> Cb3 -> G3B   CMG -> Rg3 -> G3B
    RFIN ----------------------------------------> Cb4 -> G4B     CMG -> Rg4 -> G4B
    RFIN ----------------------------------------> Ccs -> G2      VB2 -> Rcs -> G2
    CMG -> Rg3a -> G3A, Cg3a to VSS                                 OUTN: 0.90 pF to VDD
    GAIN_LO (kit buffer, inverter) -> GLO: OUTP - 7 x Rs1 unit - native nfet - 7 x Rs1 unit - OUTN,
        0.8 pF onto OUTP; GLOB, GLO: M2's west 78 fingers and the load's west 110 opened;
        GLOI (= GLO): a second lvt diode onto the inverter's output, its gain 2.5-2.9 -> 1.0-1.5 at 900 MHz
    20 uA x 40 kohm (res_high_po) = Vref -> OTA -> CMO = CMG (20 pF to VDD)
    EN -> kit buffer -> power-down switches;  CLK, FC_CYC -> cusp_seq -> FC, CLAMP, READY
```

## Results

The core (signal path, common-mode loop and switches) is drawn by layout/core.tcl and passes DRC
(the kit's KLayout deck and Magic's full rules) and LVS in `signoff run signoff/core.toml`, which
ends SIGNOFF PASS with core_gain met on the extracted core.

Sign-off stays on the capacitance-only extraction. The core's figures on Magic's resistive
extraction, beside the capacitance-only ones at tt, ss_cold and ff_hot, are in
results/rc_figures.txt from `make rc-figures` (2026-12-25, on the core with the inverter's
low-gain diode): the least gain is 0.60 to 0.80 dB lower (16.31 dB at ff_hot), the noise figure
0.27 to 0.29 dB higher (5.07 dB at ff_hot, over the 5 dB limit there), the gain step 1.07 to
1.24 dB smaller (10.16 to 10.75 dB), S11 -10.13 dB or less, and the supply inside the core drops
at most 9.8 mV at ff_hot. An ac run of the same resistive configuration at the other three
corners gave a step of 10.00 dB at ss_hot, at the row's edge, and 10.76 and 10.98 dB at ff_cold
and ss_cold_lowres. The gain and noise gaps stand open in signoff/pending, with their causes,
where traced, in the design notes.

The three columns come from these runs, all on the same sources:

- extracted: `signoff run signoff/cusp.toml` on the sources of this change, the run that `bash
  .ci/run` repeats on a clean clone, which simulates
  the core's capacitance-only extraction (layout/extract.tcl, parallel fingers merged) with the
  bias and the sequencer on the schematic. Its table says "on the schematic" for every row,
  although each run's cells.spice holds the project's extraction of the core;
- schematic: `make schematic-figures` (every bench with `--schematic`, every corner), recorded in
  results/schematic_figures.txt;
- model: the model bench of the same signoff run, model/cusp_model.sv with its parameters from the
  block benches of model/blocks.sp at each corner.

Ranges are over the five corners and the crossing ss_cold_lowres.

| figure | limit of the specification | model | schematic | extracted |
|---|---|---|---|---|
| differential gain, 400 to 960 MHz | 14 dB or more | 18.6 to 21.0 dB at 900 MHz | 18.4 (ff_hot) to 20.7 dB | 16.9 (ff_hot) to 18.2 dB |
| model gain against the schematic | within 0.5 dB | 0.149 to 0.229 dB (ff_cold) | | |
| noise figure at 900 MHz | 5 dB or less | 3.29 to 4.63 dB | 3.29 to 4.63 dB (ff_hot) | 3.43 to 4.79 dB (ff_hot) |
| noise figure at tt (stretch) | 3.5 dB or less | 3.94 dB | 3.94 dB, missed | 4.08 dB, missed (out of reach, signoff/pending) |
| S11, 400 to 960 MHz | -8 dB or less | | -11.4 to -10.7 dB (ss_cold_lowres) | -9.95 to -9.50 dB (ss_cold_lowres) |
| S11 with 0.2 pF at RFIN | -8 dB or less (own row) | | -10.00 dB (ss_cold_lowres) or less | -8.90 dB (ss_cold_lowres) or less |
| least real input admittance, 1 MHz to 20 GHz | above zero (own row) | | 15.2 mS (ss_hot) or more | 14.9 mS (ss_hot) or more |
| 900 MHz gain over supply gain at 1 and 10 MHz | 18 dB or more | 36.0 dB or more, no mismatch | 35.1 dB (ff_hot, 20 samples) or more | 32.7 dB (ff_hot, 20 samples) or more |
| supply-to-differential gain, 400 to 960 MHz | -10 dB or less (own row) | | -12.9 dB (ss_cold, 20 samples) or less | -13.4 dB (ss_cold_lowres, 20 samples) or less |
| output amplitude balance, 400 to 960 MHz | 1 dB or less (own row) | | 1.09 dB (ss_cold), missed on the schematic | 0.93 dB (ss_hot) or less |
| output phase from antiphase, 400 to 960 MHz | 10 degrees or less (own row) | | 6.3 degrees (ss_cold_lowres) or less | 8.6 degrees (ff_cold) or less |
| common-mode loop phase margin | 50 degrees or more | | 67.0 to 77.7 degrees | 66.3 (ss_cold) to 77.2 degrees |
| inverter loop phase margin | 50 degrees or more | | 101 degrees or more | 101 degrees (ss_cold_lowres) or more |
| supply power at typical | 18 mW or less | 12.0 mW | 12.0 mW | 12.0 mW |
| common mode within 2 % after enable | 2 us or less | 0.46 to 1.00 us (from the extracted wake runs) | 0.45 to 0.99 us | 0.46 to 1.00 us (ss_cold, FC_CYC 15) |
| common mode settled before READY | 0 us or more (own row) | | 0.065 us (ss_cold, FC_CYC 0) or more | 0.041 us (ss_cold, FC_CYC 0) or more |
| power-down current at ff, 1.98 V, 85 C | 2 uA or less | 0.021 uA (VDD only) | 0.027 uA | 0.029 uA |
| whole circuit woken by the sequencer, 900 MHz gain | 14 dB or more | | 18.5 dB (ff_hot) or more, 19.8 dB at tt | 17.0 dB (ff_hot) or more, 17.9 dB at tt |
| IIP3, two tones at typical | -15 dBm or better (stretch) | | -3.85 dBm (make iip3) | -3.0 dBm |
| sequencer testbench, failed checks | none | | | 0, RTL and gate netlist in Icarus |
| sequencer reset test, unknown outputs | none | | | 0, RTL and gate netlist in Icarus |
| place and route of the sequencer, slow and fast, 5 % derate | no violation, no negative slack | | | 0 violations, setup slack 12.85 ns (ss_cold), hold slack 0.21 ns (ff_cold), `sh flow/run.sh` |
| low gain: step at 900 MHz | 10 to 14 dB (own row) | | 12.7 to 13.8 dB (ss_cold_lowres) | 11.0 (ss_hot) to 12.4 dB |
| low gain: S11, and with 0.2 pF at RFIN | -8 dB or less (own rows) | | -13.8 dB, -12.6 dB (ss_hot) or less | -11.4 dB, -10.5 dB (ss_hot) or less |
| low gain: noise figure at 900 MHz | 8 dB or less (own row) | 5.36 to 7.54 dB | 5.26 to 7.36 dB (ff_hot) | 5.44 to 7.49 dB (ff_hot) |
| low gain: 900 MHz gain over supply gain, 20 samples | 18 dB or more (own row) | | 31.3 dB (ss_cold) or more | 31.0 dB (ss_cold) or more |
| low gain: supply-to-differential gain, 20 samples | -10 dB or less (own row) | | -11.4 dB (ss_cold) or less | -12.2 dB (ss_hot) or less |
| low gain: common-mode loop phase margin | 50 degrees or more (own row) | | 58.5 degrees (ss_cold) or more | 57.8 degrees (ss_cold) or more |
| low gain: output amplitude balance | 1 dB or less (own row) | | 2.36 dB (ss_hot), missed | 1.77 dB (ss_cold_lowres), missed there (signoff/pending) |
| low gain: output phase from antiphase | 10 degrees or less (own row) | | 10.6 degrees (ss_hot), missed on the schematic | 8.6 degrees (ff_hot) or less |
| low gain: gain drop of a -10 dBm tone | 1 dB or less (own row) | | -0.11 dB (ss_hot) or less | 0.10 dB (ss_hot) or less |
| low gain: IIP3 at typical | 0 dBm or better (own row) | | +2.87 dBm (make iip3) | +2.6 dBm |
| gain-step switching time, both ways | 0.5 us or less (own row) | | 0.087 us (ss_hot) or less | 0.093 us (ss_hot) or less |
| low gain: READY after settling, FC_CYC 0 | 0 us or more at ss_cold and ss_hot (own row) | | 0.090 us (ss_hot) or more | 0.077 us (ss_hot) or more |
| low gain: power-down current at ff_hot | 2 uA or less (own row) | | 0.017 uA | 0.018 uA |
| low gain: model gain against the schematic | within 0.5 dB (own row) | 0.040 to 0.091 dB (ss_hot) | | |

The rows marked as the project's own are not limits of the specification. The output time
constants and the supply match were set on the extraction, whose wiring and switch junctions the
schematic only estimates, so on the schematic the high-gain amplitude balance misses at ss_cold
(1.09 dB) and the low-gain phase at ss_hot (10.6 degrees); the rows judge the drawn core. The
schematic column comes from `make schematic-figures` (results/schematic_figures.txt) of this
change, the model column from the model bench of the signoff run.

The datasheet (doc/datasheet.rst) gives every figure at each corner, the output balance, the
wake-up delay against FC_CYC, and the integration notes.

The layout (picture written by `make layout`):

![drawn core](doc/core_layout.png)

## Setting up and running

On a fresh machine of the project's kind (ngspice, Yosys, Icarus and signoff installed, `PDK_ROOT`
set), from the project root:

    bash .ci/run      # installs the Debian tools it needs, then make test
    make test         # synthesises the sequencer, runs the unit tests and signoff run

The project needs `signoff`, the sign-off command of this machine. Its last line is the verdict,
and only SIGNOFF PASS is signed off. While rows stand open in signoff/pending, the run ends
SIGNOFF OPEN, which `make test` accepts; SIGNOFF FAIL or ERROR fails it.

| target | what it does |
|---|---|
| `make sim CORNER=ss VDD=1.62 TEMP=-40` | ac, noise, psrr and loops benches on the extracted core at that process, supply and temperature; CORNER is tt, ss, ff or a corner name of signoff/cusp.toml; `GAIN_LO=1` runs them in low gain |
| `make wake CORNER=ff TEMP=85` | wake bench with the sequencer, fc_cyc 0 and 15 |
| `make iip3` | two-tone sweep from -45 to -20 dBm and a compression sweep from -20 to 5 dBm at typical, both gain modes, with each mode's IIP3 and input 1 dB compression point, recorded in results/iip3_sweep.txt; `IIP3_FLAGS=--schematic` runs them on the schematic core |
| `make plots` | datasheet curves in doc/ from the run folders of the last `signoff run signoff/cusp.toml` (or `RUN=folder`), and the layout picture; installs matplotlib with pip if it is missing |
| `make seq` | synthesis of rtl/cusp_seq.sv and its SPICE netlist on the kit's cells |
| `make test` | everything CI runs |
| `make layout` | draws the core with layout/core.tcl into build/layout, writes its capacitance-only netlist (layout/extract.tcl) and the picture doc/core_layout.png |
| `make pex` | `signoff extract signoff/core.toml core`: the LVS match and the sign-off command's own netlist in build/extracted |
| `make noise-shares CORNER=ss` | the largest noise contributors at 900 MHz, on the schematic core (device names) |
| `make schematic-figures` | every bench on the schematic core at every corner, into results/schematic_figures.txt |
| `make model CORNER=ss` | the model bench at that corner (model figures beside the schematic's gain), then the schematic's noise figure and supply rejection there |
| `make flow` | the stock OpenROAD flow on the sequencer (flow/run.sh) into build/flow: violations, setup and hold slack over four corners |
| `make seq-sim` | the sequencer testbench on the RTL and the gate netlist (benches/seq.sh) |
| `make wake-delay` | rewrites model/wake_delay.svh from results/cusp_values.csv |
| `make pad-figures` | S11 and noise figure with 0.2 pF more at RFIN, every corner, into results/pad_figures.txt |
| `make rc-figures` | ac, noise, psrr and rails benches at tt, ss_cold and ff_hot on the core's capacitance-only and resistive extractions, with the worst supply drop inside the core, into results/rc_figures.txt. Sign-off stays on the capacitance-only extraction. |

An unknown corner such as `make sim CORNER=nokit` stops with an error before anything runs.

## Layout of the project

| folder | contents |
|---|---|
| circuits/ | one block a file: cg_stage, cs_stage, loads, ff_inv, cmfb, switches, bias; core, lna and cusp instantiate them; lna.spice holds the estimated wires between core and bias |
| layout/ | core.tcl places and wires the core, draw.tcl holds the drawing procedures it sources (rectangles, vias, devices through the kit's Magic generators, MIM and resistor units, wires and supply stacks), extract.tcl writes its simulation netlist and merge_fix.awk spreads the junctions of merged instances over their fingers, png.py draws its picture |
| rtl/ | cusp_seq.sv, its synthesis script and the converter from Yosys JSON to SPICE |
| model/ | cusp_model.sv, its block benches (blocks.sp), the model bench (bench.py, model_tb.sv) and the wake-up delay table |
| flow/ | run.sh with the ORFS configuration, constraints and the four-corner timing script |
| results/ | recorded figures: the extracted signoff run, the schematic runs, the IIP3 sweep, the pad runs and the resistive extraction |
| benches/ | the signoff decks: ac, noise, psrr, loops, wake, pdn, func, iip3, compress, step (gain-step switching time), rails, the sequencer testbench seq, and their fixtures, with the readers rails.py (supply drop), rc_figures.py (extraction comparison) and iip3_sweep.py (the make iip3 record); every deck takes gain_lo (0, high gain, unless a row sets it) |
| signoff/ | cusp.toml (every row, extracted core), core.toml (DRC, LVS and core_gain of the drawn core), their locked limits and the pending list |
| tests/ | unit tests, block benches of the bias and the sequencer, planted faults, test cases |
| doc/ | datasheet, design notes, design review |

CI runs `bash .ci/run` in a fresh clone. On 8 cores it took 844 s of wall time on commit 4da6966 (a
change to the README alone), with an empty HOME: 80 unit tests OK (126 s), core SIGNOFF PASS, and
cusp SIGNOFF OPEN with 39 of 40 rows met (656 s), the lock compared on both of its limits, the four
faults caught, and the one miss listed in signoff/pending; its cusp value table agrees with the
committed one to 5 parts in 100,000 or better (the largest difference in the power-down current of
pdn_lo at ff_hot). With the same circuits and benches, whose later commits changed comments and
documents alone, it took 1000 s on 42ed30d (the inverter's low-gain diode) and 2261 s on 5e4bcb5,
each on the machine of an earlier session; on ad5144c (the gain step) it took 1365 s and before the
gain step 797 s (899b982). The spread between machines has not been traced. Held to two cores
(`taskset -c 0,1`, which signoff takes as its pool) it took 4466 s on 9da9d65, with the same
verdicts, of which the cusp rows took 4182 s: 62 % of the 2-hour limit, against 2123 s on 3a96ea8
before the noise-figure and gain-step work. In that run the ngspice runs of the cusp rows took 8116
s together (from the times of each run folder's deck and log): the fourteen wake transients on the
extracted core (twelve in high gain, two of ready_margin_lo) 6118 s, the six func transients 1216 s,
the step, compress and iip3 transients 519 s, and the 240 mismatch runs of the psrr bench, which
gives the psrr and supply_band rows of both modes, 205 s. The wake transients need the 0.1 ns step
bound (see the design notes).

signoff/pending holds the items that stand open. One row of the low-gain mode misses on the
extracted core: the output amplitude balance, 1.77 dB against 1 dB at ss_cold_lowres (met at the
other five corners), which four recorded attempts and the analysis in the design notes ("Gain
step (low-gain mode)") trace to the corner spread of the two sides' transconductance ratio. The
stretch row nf_typ, 4.08 dB against 3.5 dB at tt, is out of reach on this architecture (design
notes, "Typical noise figure"). The high-gain balance misses at the crossing ss, 1.62 V, 85 C
with low resistors and capacitors (1.15 dB), and the low-gain balance at the two crossings with
high passives (Specification crossings, "Crossings of the margin rows"). The figures of the
resistive extraction (`make rc-figures`) stand open too: the gain 0.60 to 0.80 dB and the noise
figure 0.27 to 0.29 dB apart from the capacitance-only ones, and the noise figure over 5 dB at
ff_hot there. Each has its cause, or says that it has not been traced, in the design notes.
