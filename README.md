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
clocked at 32 MHz, runs fast-charge, settle and clamp release, and raises READY.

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
    CMG -> Rg3a -> G3A, Cg3a to VSS        OUTP: 0.12 pF to VSS   OUTN: 0.84 pF to VDD
    20 uA x 40 kohm (res_high_po) = Vref -> OTA -> CMO = CMG (20 pF to VDD)
    EN -> kit buffer -> power-down switches;  CLK, FC_CYC -> cusp_seq -> FC, CLAMP, READY
```

## Results

The core (signal path, common-mode loop and switches) is drawn by layout/core.tcl and passes DRC
(the kit's KLayout deck and Magic's full rules) and LVS in `signoff run signoff/core.toml`, which
ends SIGNOFF PASS with core_gain met on the extracted core.

Sign-off stays on the capacitance-only extraction. The core's figures on Magic's resistive
extraction, beside the capacitance-only ones at tt, ss_cold and ff_hot, are in
results/rc_figures.txt from `make rc-figures` (2026-12-24, on the core of the noise-figure
work): the least gain is 0.45 to 0.69 dB lower (17.46 dB at ff_hot), the noise figure 0.21 to
0.22 dB higher (4.96 dB at ff_hot, under the 5 dB limit), S11 -9.95 dB or less, and the supply
inside the core drops at most 9.0 mV at tt. The two gaps stand open in signoff/pending, with
their causes in the design notes.

The three columns come from these runs, all on the same sources:

- extracted: `signoff run signoff/cusp.toml` in `bash .ci/run` on a clean clone, which simulates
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
| differential gain, 400 to 960 MHz | 14 dB or more | 18.8 to 21.2 dB at 900 MHz | 18.8 (ff_hot) to 21.0 dB | 17.9 (ff_hot) to 19.5 dB |
| model gain against the schematic | within 0.5 dB | 0.065 to 0.170 dB (ss_cold_lowres) | | |
| noise figure at 900 MHz | 5 dB or less | 3.24 to 4.59 dB | 3.24 to 4.59 dB (ff_hot) | 3.38 to 4.75 dB (ff_hot) |
| noise figure at tt (stretch) | 3.5 dB or less | 3.89 dB | 3.89 dB, missed | 4.04 dB, missed (out of reach, signoff/pending) |
| S11, 400 to 960 MHz | -8 dB or less | | -11.3 to -10.5 dB (ss_cold_lowres) | -10.0 to -9.29 dB (ss_cold_lowres) |
| S11 with 0.2 pF at RFIN | -8 dB or less (own row) | | -9.80 dB (ss_cold_lowres) or less | -8.69 dB (ss_hot) or less |
| least real input admittance, 1 MHz to 20 GHz | above zero (own row) | | 15.2 mS (ss_hot) or more | 14.9 mS (ss_hot) or more |
| 900 MHz gain over supply gain at 1 and 10 MHz | 18 dB or more | 36.1 dB or more, no mismatch | 35.0 dB (ff_hot, 20 samples) or more | 33.7 dB (ff_hot, 20 samples) or more |
| supply-to-differential gain, 400 to 960 MHz | -10 dB or less (own row) | | -9.3 dB (ss_cold_lowres, 1 of 120 samples over -10 dB) | -12.2 dB (ss_cold_lowres, 20 samples) or less |
| output amplitude balance, 400 to 960 MHz | 1 dB or less (own row) | | 0.79 dB (ff_cold) or less | 0.73 dB (ff_cold) or less |
| output phase from antiphase, 400 to 960 MHz | 10 degrees or less (own row) | | 5.6 degrees (ss_cold_lowres) or less | 7.1 degrees (ss_cold) or less |
| common-mode loop phase margin | 50 degrees or more | | 67.2 to 77.8 degrees | 65.9 (ss_cold) to 77.0 degrees |
| inverter loop phase margin | 50 degrees or more | | 101 degrees or more | 101 degrees (ss_cold_lowres) or more |
| supply power at typical | 18 mW or less | 12.2 mW | 12.3 mW | 12.3 mW |
| common mode within 2 % after enable | 2 us or less | 0.46 to 0.97 us (from the extracted wake runs) | 0.45 to 0.96 us | 0.46 to 0.97 us (ss_cold, FC_CYC 15) |
| common mode settled before READY | 0 us or more (own row) | | 0.072 us (ss_hot, FC_CYC 0) or more | 0.048 us (ss_cold, FC_CYC 0) or more |
| power-down current at ff, 1.98 V, 85 C | 2 uA or less | 0.021 uA (VDD only) | 0.027 uA | 0.029 uA |
| whole circuit woken by the sequencer, 900 MHz gain | 14 dB or more | | 18.8 dB (ff_hot) or more, 20.1 dB at tt | 18.0 dB (ff_hot) or more, 19.0 dB at tt |
| IIP3, two tones at typical | -15 dBm or better (stretch) | | | -3.6 dBm |
| sequencer testbench, failed checks | none | | | 0, RTL and gate netlist in Icarus |
| sequencer reset test, unknown outputs | none | | | 0, RTL and gate netlist in Icarus |
| place and route of the sequencer, slow and fast, 5 % derate | no violation, no negative slack | | | 0 violations, setup slack 12.85 ns (ss_cold), hold slack 0.21 ns (ff_cold), `sh flow/run.sh` |

The rows marked as the project's own are not limits of the specification. The supply match was set
on the extraction, so on the schematic one supply_band sample misses (see the design notes); the
row judges the drawn core.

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
| `make sim CORNER=ss VDD=1.62 TEMP=-40` | ac, noise, psrr and loops benches on the extracted core at that process, supply and temperature; CORNER is tt, ss, ff or a corner name of signoff/cusp.toml |
| `make wake CORNER=ff TEMP=85` | wake bench with the sequencer, fc_cyc 0 and 15 |
| `make iip3` | two-tone sweep from -45 to -20 dBm at typical, recorded in results/iip3_sweep.txt |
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
| layout/ | core.tcl places and wires the core, draw.tcl holds the drawing procedures it sources (rectangles, vias, devices through the kit's Magic generators, MIM and resistor units, wires and supply stacks), extract.tcl writes its simulation netlist, png.py its picture |
| rtl/ | cusp_seq.sv, its synthesis script and the converter from Yosys JSON to SPICE |
| model/ | cusp_model.sv, its block benches (blocks.sp), the model bench (bench.py, model_tb.sv) and the wake-up delay table |
| flow/ | run.sh with the ORFS configuration, constraints and the four-corner timing script |
| results/ | recorded figures: the extracted signoff run, the schematic runs, the IIP3 sweep, the pad runs and the resistive extraction |
| benches/ | the signoff decks: ac, noise, psrr, loops, wake, pdn, func, iip3, rails, the sequencer testbench seq, and their fixtures, with the readers rails.py (supply drop) and rc_figures.py (extraction comparison) |
| signoff/ | cusp.toml (every row, extracted core), core.toml (DRC, LVS and core_gain of the drawn core), their locked limits and the pending list |
| tests/ | unit tests, block benches of the bias and the sequencer, planted faults, test cases |
| doc/ | datasheet, design notes, design review |

CI runs `bash .ci/run` in a fresh clone. On 8 cores it took 797 s of wall time on commit
899b982 (the narrower sink M5) and 1045 s on 8294031, which changes only documents, results and
the recorded wake-up delays, while a few short device simulations ran beside it. Held to two cores (`taskset
-c 0,1`, which signoff takes as its pool) it took 2123 s on 3a96ea8, before the noise-figure
work, and has not been rerun since. Every run had an empty HOME, and both configurations ended
SIGNOFF PASS each time. The twelve wake transients on the extracted core take most of the time, and
they need the 0.1 ns step bound (see the design notes).

signoff/pending holds three rows of the project's own: the stretch row nf_typ, 4.04 dB against
3.5 dB at tt, which three recorded attempts and the analysis in the design notes ("Typical noise
figure") show out of reach on this architecture, and two figures of the resistive extraction
(`make rc-figures`): the gain and noise figure against the capacitance-only ones, 0.45 to 0.69
dB and 0.21 to 0.22 dB apart against 0.3 and 0.1 dB. Each has its cause and its attempts in the
design notes. S11 with the pad at the crossing ss, 1.62 V, 85 C with low resistors and
capacitors, a pending row until the noise-figure work, is now -8.32 dB (doc/crossings.rst).
