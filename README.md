# CUSP

CUSP is a hard-macro inductorless balun LNA for sub-GHz telemetry receivers, 400 to 960 MHz, on
SKY130 at 1.8 V (1.62 to 1.98 V, -40 to 85 C). It takes a 50 ohm single-ended input, AC-coupled
off chip, and drives a passive mixer differentially. A common-gate stage (M1) sets the match and a
common-source stage (M2) of about twice its transconductance senses the same input, so the noise
and distortion of M1 cancel in the differential output. Both loads are pfet_01v8 current sources.
Each is split into a plain slice and a boosted slice, driven in double feedforward: a
current-fed inverter of gain -2.7 to -3.5 drives the common-gate boosted slice, and the input
drives the common-source boosted slice at unity. A five-transistor OTA holds the output common
mode at 0.8 V made from the bias current in res_high_po. A wake-up sequencer on sky130_fd_sc_hd,
clocked at 32 MHz, runs fast-charge, settle and clamp release, and raises READY.

```
                                   VDD
            +------------+---------+---------+------------+
    CMG --| M3a  G3B --| M3b             M4b |-- G4B  M4a |-- CMG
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
    20 uA x 40 kohm (res_high_po) = Vref -> OTA -> CMO = CMG (20 pF to VDD)
    EN -> kit buffer -> power-down switches;  CLK, FC_CYC -> cusp_seq -> FC, CLAMP, READY
```

## Results

Every figure below is from the schematic (with junction areas and the estimated wire loads of
circuits/wires.spice), from the run `signoff run signoff/cusp.toml` recorded in
[doc/datasheet.rst](doc/datasheet.rst). No layout is drawn yet, so no figure is extracted, and the
real-number model is not built.

| figure | limit of the specification | result over the five corners and the crossing | source |
|---|---|---|---|
| differential gain, 400 to 960 MHz | 14 dB or more | 18.3 dB (ff_hot) to 21.9 dB | schematic, ac |
| noise figure at 900 MHz | 5 dB or less | 3.4 to 4.7 dB (ff_hot); 4.0 dB at tt against the 3.5 dB stretch goal | schematic, noise |
| S11, 400 to 960 MHz | -8 dB or less | -10.7 to -9.0 dB (ss_hot) | schematic, ac |
| 900 MHz gain over supply gain at 1 and 10 MHz | 18 dB or more | 28.9 dB (ss_hot, 20 mismatch samples) or more | schematic, psrr |
| common-mode loop phase margin | 50 degrees or more | 70.7 (ss_cold) to 80.0 degrees | schematic, loops |
| supply power at typical | 18 mW or less | 13.2 mW | schematic, wake |
| common mode within 2 % after enable | 2 us or less | 0.44 to 1.03 us (ss_cold, FC_CYC 15) | schematic with the sequencer, wake |
| power-down current at ff, 1.98 V, 85 C | 2 uA or less | 0.012 uA | schematic with the sequencer, pdn |
| whole circuit woken by the sequencer, 900 MHz gain | 14 dB or more | 20.3 dB at tt, 18.3 dB (ff_hot) or more | schematic with the sequencer, func |
| IIP3, two tones at typical | -15 dBm or better (stretch) | -4.6 dBm | schematic, iip3 |
| model gain against transistors | within 0.5 dB | not built | |
| extracted gain, noise figure, S11 and phase margin | as above | not built (no layout) | |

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
| `make sim CORNER=ss VDD=1.62 TEMP=-40` | ac, noise, psrr and loops benches at that process, supply and temperature; CORNER is tt, ss, ff or a corner name of signoff/cusp.toml |
| `make wake CORNER=ff TEMP=85` | wake bench with the sequencer, fc_cyc 0 and 15 |
| `make iip3` | two-tone sweep from -45 to -20 dBm at typical, recorded in results/iip3_sweep.txt |
| `make plots` | datasheet curves in doc/ (needs matplotlib) |
| `make seq` | synthesis of rtl/cusp_seq.sv and its SPICE netlist on the kit's cells |
| `make test` | everything CI runs |
| `make layout pex model flow` | not built yet; each prints an error |

An unknown corner such as `make sim CORNER=nokit` stops with an error before anything runs.

## Layout of the project

| folder | contents |
|---|---|
| circuits/ | one block a file: cg_stage, cs_stage, loads, ff_inv, cmfb, switches, bias; core, lna and cusp instantiate them; wires.spice holds the estimated wire capacitance |
| rtl/ | cusp_seq.sv, its synthesis script and the netlist converter |
| benches/ | the signoff decks: ac, noise, psrr, loops, wake, pdn, func, iip3, and their fixtures |
| signoff/ | cusp.toml, the locked limits cusp.limits.toml and the pending list |
| tests/ | unit tests, block benches of the bias and the sequencer, planted faults, test cases |
| doc/ | datasheet, design notes, design review |

CI runs `bash .ci/run` in a fresh clone. Its last run took 729 s of wall time on 8 cores, about
10 minutes of which are the signoff run. The sign-off ends SIGNOFF OPEN while the rows listed in
signoff/pending are open.
