CUSP datasheet
==============

CUSP is an inductorless balun LNA hard macro for 400 to 960 MHz on SKY130 at 1.8 V (1.62 to
1.98 V, -40 to 85 C). It takes a 50 ohm single-ended input, AC coupled off chip, and gives 16.9 dB
or more of differential voltage gain into a passive mixer. A common-gate stage sets the match and a
common-source stage of about twice its transconductance senses the same input, so the noise and
distortion of the common-gate device cancel at the differential output. Both pfet loads are split
into a plain and a boosted slice. A current-fed inverter of gain -2.5 (ff_hot) to -2.9 (ss_cold)
drives the common-gate boosted slice and the input drives the common-source boosted slice at unity
(double feedforward gain boosting). Most of the common-gate load is a supply slice whose gate is
held to VSS in band, so supply ripple reaches both outputs alike and stays common mode. A
five-transistor OTA holds the output common mode at 0.8 V. A sequencer on sky130_fd_sc_hd, clocked
at 32 MHz, wakes the macro and raises READY. For strong-signal sites GAIN_LO selects a low-gain
mode, 11.0 to 12.4 dB below the high-gain mode at 900 MHz, with the match kept.

Figures are marked by their source:

* extracted: the drawn core's capacitance-only extraction with the bias and the sequencer on the
  schematic, from ``signoff run signoff/cusp.toml`` in the clean-clone CI run (``bash .ci/run``);
* schematic: the same benches on the schematic core, from ``make schematic-figures``
  (results/schematic_figures.txt) or the model bench's own ac run;
* model: the real-number model (model/cusp_model.sv) with parameters from the block benches of
  model/blocks.sp at the same corner, from the model bench of the same signoff run.

Sign-off stays on the capacitance-only extraction. The same core on Magic's resistive extraction,
which adds the wire, via and contact resistance, is recorded in results/rc_figures.txt by
``make rc-figures`` (2026-12-25, ac, noise, psrr and rails benches at tt, ss_cold and ff_hot).
There the least gain is 17.06 / 17.43 / 16.31 dB at tt / ss_cold / ff_hot, 0.60 to 0.80 dB under
the capacitance-only figures, the noise figure 4.37 / 3.70 / 5.07 dB, 0.27 to 0.29 dB over them
and over the 5 dB limit at ff_hot, the gain step 10.49 / 10.16 / 10.75 dB, 1.07 to 1.24 dB under
them, S11 -10.13 dB or less, and the supply inside the core drops at most 9.8 mV (ff_hot). An ac
run of the same resistive configuration at ss_hot, ff_cold and ss_cold_lowres gave a step of
10.00, 10.76 and 10.98 dB. The gain and noise gaps stand open in signoff/pending; their causes,
where traced, are in the design notes.

The corners are tt (1.8 V, 27 C, typical resistors and capacitors), ss_cold (ss, 1.62 V, -40 C)
and ss_hot (ss, 1.62 V, 85 C) with high resistors and capacitors, ff_cold (ff, 1.98 V, -40 C) and
ff_hot (ff, 1.98 V, 85 C) with low resistors and capacitors, and the crossing ss_cold_lowres
(ss_cold with low resistors and capacitors).

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - level
     - function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
     - supply and substrate ground
   * - RFIN
     - in
     - DC 0.54 V at tt, set inside
     - 50 ohm single-ended input, AC coupled off chip (1 nF in the benches)
   * - OUTP, OUTN
     - out
     - common mode 0.8 V at tt
     - differential output to the passive mixer; OUTP is the common-gate drain
   * - IBIAS
     - in
     - 10 uA, pin near 0.71 V
     - 10 uA bias reference driven in from outside, opened in power-down
   * - EN
     - in
     - CMOS, VDD
     - high enables; low powers down at once, with or without the clock; hold low while VDD ramps,
       until VDD is within 1.62 to 1.98 V (no power-on reset)
   * - CLK
     - in
     - CMOS, 32 MHz
     - sequencer clock, may stop while EN is low
   * - FC_CYC[3:0]
     - in
     - CMOS, static
     - extra fast-charge cycles, 0 to 15
   * - GAIN_LO
     - in
     - CMOS, static
     - high selects the low-gain mode; needs no clock, may change at any time while READY is high
   * - READY
     - out
     - CMOS
     - high once the clamp has opened and the output is valid, after a wake-up from EN low

Power states
------------

EN low is the sequencer's asynchronous reset, and its only one: the sequencer has no power-on
reset. EN must therefore be held low while VDD ramps and until VDD is within 1.62 to 1.98 V. With
EN high through the ramp the flops start in whatever state they power up in, and READY can rise
before the output has settled. EN drives the power-down switches through a kit
buffer, so power-down needs no clock. After EN rises, a two-flop synchroniser starts the sequence.

.. list-table::
   :header-rows: 1

   * - state
     - FC
     - CLAMP
     - READY
     - length
     - supply current (model, tt)
     - in low gain
   * - off (EN low)
     - 0
     - 1
     - 0
     - until EN rises
     - 0.0004 uA
     - 0.0003 uA
   * - sync
     - 0
     - 1
     - 0
     - 2 cycles
     - 6.70 mA
     - 4.01 mA
   * - charge
     - 1
     - 1
     - 0
     - 8 + FC_CYC cycles
     - 7.95 mA
     - 5.14 mA
   * - settle
     - 0
     - 1
     - 0
     - 16 cycles
     - 6.70 mA
     - 4.01 mA
   * - ready
     - 0
     - 0
     - 1
     - until EN falls
     - 6.69 mA
     - 4.01 mA

During charge the bias filters are charged by 5x replicas and the common-mode control is preset to
a 400 uA replica. The clamp joins OUTP and OUTN until the ready state. The state currents are the
model's, taken from the operating point of each state in model/blocks.sp. ::

   EN     ___/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\____
   CLK    _/~\_/~\_/~\_/~\_/~\_/~\_/~\_/~\_/~\_/~\_/~\_/~\_/~\_/~\_/~\_/~\_/~\_/~\_/~\_
   state  off |  sync   |      charge, 8 + FC_CYC      |        settle, 16         | ready  | off
   FC     ____________/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\___________________________________
   CLAMP  ~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\______/~~
   READY  ________________________________________________________________________/~~~~~~\__

Counted from the first clock edge after EN rises, FC rises on edge 3, falls on edge 11 + FC_CYC,
and CLAMP opens and READY rises on edge 27 + FC_CYC. READY therefore comes 0.81 to 0.84 us after EN
at FC_CYC 0 and 1.28 to 1.31 us at FC_CYC 15, depending on where EN falls between clock edges.

Wake-up and the choice of FC_CYC
--------------------------------

The output common mode must have settled within 2 % before READY rises. The table gives the time
from EN to settling (extracted, wake bench) and READY's margin over it.

.. list-table::
   :header-rows: 1

   * - corner
     - settled, FC_CYC 0 (us)
     - settled, FC_CYC 15 (us)
     - READY margin, FC_CYC 0 (us)
     - READY margin, FC_CYC 15 (us)
   * - tt
     - 0.620
     - 0.849
     - 0.202
     - 0.442
   * - ss_cold
     - 0.782
     - 0.998
     - 0.041
     - 0.294
   * - ss_hot
     - 0.776
     - 0.911
     - 0.047
     - 0.381
   * - ff_cold
     - 0.476
     - 0.900
     - 0.346
     - 0.391
   * - ff_hot
     - 0.462
     - 0.916
     - 0.360
     - 0.375
   * - ss_cold_lowres
     - 0.648
     - 0.849
     - 0.175
     - 0.443

FC_CYC 0 gives the fastest wake-up, with 41 ns of margin at ss_cold. FC_CYC 4 is the recommended
setting: by the same edge count READY comes 0.94 to 0.97 us after EN, and the margin lies between
those at FC_CYC 0 and 15. Waking in low gain at FC_CYC 0 leaves 77 to 80 ns at ss_hot and ss_cold.
The project's wake runs simulate FC_CYC 0 and 15 only. For the values between, the model
(model/cusp_model.sv) takes the settling time on the straight line between the two simulated ends;
it holds its output invalid for that time after EN rises, and the sequencer's testbench checks
that READY never rises before it.

Performance
-----------

Limits are those of the CUSP specification, except the rows marked as the project's own. Min and
max are over the five corners and the crossing. The psrr row holds 20 mismatch samples at each of
the five corners, and the supply_band row 20 at each corner and the crossing.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - min
     - tt
     - max
     - source
   * - differential gain, least over 400 to 960 MHz (dB)
     - >= 14
     - 16.92 (ff_hot)
     - 17.78
     - 18.23 (ss_cold)
     - extracted
   * - noise figure at 900 MHz (dB)
     - <= 5
     - 3.43 (ss_cold)
     - 4.08
     - 4.79 (ff_hot)
     - extracted
   * - S11, largest over 400 to 960 MHz (dB)
     - <= -8
     - -9.95 (ff_cold)
     - -9.71
     - -9.50 (ss_cold_lowres)
     - extracted
   * - 900 MHz gain over supply gain at 1 and 10 MHz (dB)
     - >= 18
     - 32.72 (ff_hot)
     - 34.80
     - 42.90 (ss_hot)
     - extracted, least sample
   * - common-mode loop phase margin (deg)
     - >= 50
     - 66.3 (ss_cold)
     - 72.2
     - 77.2 (ff_hot)
     - extracted
   * - supply power, enabled and settled (mW)
     - <= 18 at tt
     - 8.07 (ss_cold_lowres)
     - 12.05
     - 14.82 (ff_hot)
     - extracted
   * - common mode within 2 % after EN (us)
     - <= 2
     - 0.462 (ff_hot)
     - 0.620 / 0.849
     - 0.998 (ss_cold, FC_CYC 15)
     - extracted
   * - power-down current, clock stopped (uA)
     - <= 2 at ff_hot
     - 
     - 
     - 0.029 (ff_hot, 1.98 V, 85 C)
     - extracted
   * - noise figure at 900 MHz, stretch (dB)
     - <= 3.5 at tt
     - 
     - 4.08, missed
     - 
     - extracted
   * - IIP3, two tones at 900 and 920 MHz, stretch (dBm)
     - >= -15 at tt
     - 
     - -2.96
     - 
     - extracted
   * - whole circuit woken by the sequencer, gain at 900 MHz (dB)
     - >= 14
     - 17.03 (ff_hot)
     - 17.92
     - 18.38 (ss_cold)
     - extracted
   * - inverter loop phase margin (deg)
     - >= 50
     - 100.7 (ss_cold_lowres)
     - 105.8
     - 110.0 (ff_cold)
     - extracted
   * - inverter settled after EN (us)
     - <= 2
     - 0.305 (ff_hot)
     - 0.448 / 0.487
     - 0.834 (ss_cold, FC_CYC 15)
     - extracted
   * - model gain against the schematic, 400 to 960 MHz (dB)
     - <= 0.5
     - 0.149 (ss_hot)
     - 0.168
     - 0.229 (ff_cold)
     - model and schematic
   * - sequencer testbench, failed checks
     - 0
     - 
     - 0
     - 
     - RTL and gate netlist in Icarus
   * - sequencer reset test, unknown outputs
     - 0
     - 
     - 0
     - 
     - RTL and gate netlist in Icarus
   * - OTA tail voltage, project's own (V)
     - >= 0.05
     - 0.077 (ss_cold_lowres)
     - 0.292
     - 0.393 (ss_hot)
     - extracted
   * - READY after settling, project's own (us)
     - >= 0
     - 0.041 (ss_cold, FC_CYC 0)
     - 0.202 / 0.442
     - 0.443 (ss_cold_lowres, FC_CYC 15)
     - extracted
   * - least real input admittance, 1 MHz to 20 GHz, project's own (mS)
     - > 0
     - 14.90 (ss_hot)
     - 16.96
     - 20.09 (ff_cold)
     - extracted
   * - supply-to-differential gain, largest over 400 to 960 MHz, project's own (dB)
     - <= -10
     - -23.57 (tt)
     - -20.72
     - -13.41 (ss_cold_lowres)
     - extracted, worst sample
   * - output amplitude balance, worst over 400 to 960 MHz, project's own (dB)
     - <= 1
     - 0.38 (ss_cold_lowres)
     - 0.58
     - 0.93 (ss_hot)
     - extracted
   * - output phase from antiphase, worst over 400 to 960 MHz, project's own (deg)
     - <= 10
     - 7.1 (ss_cold_lowres)
     - 8.1
     - 8.6 (ff_cold)
     - extracted
   * - S11 with 0.2 pF at RFIN, largest over 400 to 960 MHz, project's own (dB)
     - <= -8
     - -9.34 (ff_cold)
     - -9.08
     - -8.90 (ss_cold_lowres)
     - extracted

Where two tt figures are given they are for FC_CYC 0 and 15. The psrr samples spread by a standard
deviation of 0.46 to 1.55 dB about their corner's mean (36.5 dB at tt, 33.7 dB at ff_hot), the
supply_band samples by 0.71 to 1.07 dB (-22.5 dB at tt, -16.0 dB at ss_cold_lowres). The noise
figure is referred to a 290 K source with a noiseless source resistor, so it holds at -40 and
85 C. The IIP3 row is -2.96 dBm at tt on the extraction; ``make iip3`` (results/iip3_sweep.txt,
schematic, tt) gives -3.85 dBm over -35 to -20 dBm per tone, with a third-order slope of 2.97.

The schematic core gives 18.42 to 20.68 dB of gain, 3.29 to 4.63 dB of noise figure (3.94 dB at
tt) and -11.41 to -10.72 dB of S11, so the drawn core costs 1.4 to 2.6 dB of gain, 0.11 to
0.20 dB of noise figure and about 1.1 to 1.5 dB of S11 (results/schematic_figures.txt). The output
time constants and the in-band supply match were set on the extraction, whose wiring and switch
junctions the schematic only estimates, so on the schematic the high-gain amplitude balance
misses at ss_cold (1.09 dB) and the rows hold for the drawn core only.

.. list-table:: model and transistors at each corner (model bench, schematic core)
   :header-rows: 1

   * - corner
     - gain at 900 MHz, model (dB)
     - gain at 900 MHz, schematic (dB)
     - low gain at 900 MHz, model (dB)
     - low gain at 900 MHz, schematic (dB)
     - noise figure, model (dB)
     - noise figure in low gain, model (dB)
     - supply rejection, model (dB)
     - supply current, model (mA)
   * - tt
     - 19.97
     - 19.92
     - 6.88
     - 6.82
     - 3.94
     - 6.45
     - 38.7
     - 6.69
   * - ss_cold
     - 21.00
     - 20.90
     - 8.10
     - 8.01
     - 3.29
     - 5.36
     - 39.3
     - 5.68
   * - ss_hot
     - 20.03
     - 19.96
     - 7.30
     - 7.21
     - 4.42
     - 6.91
     - 41.6
     - 6.52
   * - ff_cold
     - 19.44
     - 19.36
     - 6.19
     - 6.15
     - 3.50
     - 5.94
     - 36.4
     - 6.50
   * - ff_hot
     - 18.62
     - 18.56
     - 5.39
     - 5.35
     - 4.63
     - 7.54
     - 36.0
     - 7.21
   * - ss_cold_lowres
     - 19.54
     - 19.56
     - 5.81
     - 5.75
     - 3.49
     - 5.92
     - 44.6
     - 5.24

The model's gain is G(f) = (gm1 + gmb1 + gds1 + \|a\| k3 gm3b) Z1(f) + (k2 gm2 + k4 gm4b) Z2(f),
with each coupled gate's drive and high-pass corner and each output's load taken from the block
benches. Its supply rejection is that of the nominal circuit without mismatch.

Low-gain mode
-------------

GAIN_LO high closes a differential shunt between OUTP and OUTN (seven res_high_po sense units a
side and a native nfet at the differential virtual ground), opens the sources of the west 78 of
M2's 120 fingers and of the west 110 of its load's 184 fingers, switches 0.8 pF onto OUTP, and
joins a second lvt diode to the feedforward inverter's output, which takes the inverter's gain at
900 MHz from 2.5 to 2.9 down to 1.0 to 1.5 (extracted, ac bench), so that the boosted common-gate
slice, whose gate the inverter drives, swings less and makes less third-order product.
M2 and its load lose the same share of their current, so the output common mode and the
common-mode loop stay where they are, and the macro draws about 42 % less (5.07 against 8.76 mW
at ss_cold, 5.94 against 10.16 mW at ss_hot, wake bench). GAIN_LO reaches the switches through a
kit buffer and inverter, needs no clock and draws nothing in power-down. The mode may change at
any time while READY is high; a wake-up in low gain keeps READY after settling.

.. list-table:: gain at 900 MHz in each mode (extracted, ac bench)
   :header-rows: 1

   * - corner
     - high gain (dB)
     - low gain (dB)
     - step (dB)
   * - tt
     - 18.07
     - 6.42
     - 11.65
   * - ss_cold
     - 18.58
     - 7.36
     - 11.23
   * - ss_hot
     - 17.51
     - 6.54
     - 10.97
   * - ff_cold
     - 18.11
     - 6.02
     - 12.09
   * - ff_hot
     - 17.16
     - 5.17
     - 11.99
   * - ss_cold_lowres
     - 17.59
     - 5.20
     - 12.39

The rows of the low-gain mode are the project's own, every corner unless marked, on the extracted
core (``signoff run signoff/cusp.toml``).

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - min
     - tt
     - max
   * - gain step at 900 MHz (dB)
     - 10 to 14
     - 10.97 (ss_hot)
     - 11.65
     - 12.39 (ss_cold_lowres)
   * - S11, largest over 400 to 960 MHz (dB)
     - <= -8
     - -11.95 (ff_hot)
     - -11.91
     - -11.37 (ss_hot)
   * - S11 with 0.2 pF at RFIN (dB)
     - <= -8
     - -11.17 (ff_cold)
     - -11.06
     - -10.53 (ss_hot)
   * - noise figure at 900 MHz (dB)
     - <= 8
     - 5.44 (ss_cold)
     - 6.48
     - 7.49 (ff_hot)
   * - 900 MHz gain over supply gain at 1 and 10 MHz, least sample (dB)
     - >= 18
     - 31.0 (ss_cold)
     - 40.4
     - 48.1 (ff_cold)
   * - supply-to-differential gain, 400 to 960 MHz, worst sample (dB)
     - <= -10
     - -16.7 (ff_cold)
     - -14.0
     - -12.2 (ss_hot)
   * - common-mode loop phase margin (deg)
     - >= 50
     - 57.8 (ss_cold)
     - 66.4
     - 73.5 (ff_hot)
   * - output amplitude balance (dB)
     - <= 1
     - 0.22 (ss_cold)
     - 0.70
     - 1.77 (ss_cold_lowres), missed
   * - output phase from antiphase (deg)
     - <= 10
     - 2.5 (ss_cold)
     - 7.3
     - 8.6 (ff_hot)
   * - gain drop of a -10 dBm tone (dB)
     - <= 1
     - -0.10 (ff_cold)
     - -0.02
     - 0.10 (ss_hot)
   * - IIP3, tones at 900 and 920 MHz, tt (dBm)
     - >= 0
     - 
     - 2.64
     - 
   * - switching time, both ways (us)
     - <= 0.5
     - 0.065 (ff_cold)
     - 0.075
     - 0.093 (ss_hot)
   * - READY after settling, waking in low gain, FC_CYC 0 (us)
     - >= 0 at ss_cold and ss_hot
     - 0.077 (ss_hot)
     - 
     - 0.080 (ss_cold)
   * - power-down current, GAIN_LO high (uA)
     - <= 2 at ff_hot
     - 
     - 
     - 0.018 (ff_hot)
   * - model gain against the schematic at 900 MHz (dB)
     - <= 0.5
     - 0.040 (ff_cold)
     - 0.060
     - 0.091 (ss_hot)

A negative gain drop is a gain that rises with the tone. The amplitude balance misses its 1 dB at
ss_cold_lowres: the shunt makes each output the difference of two large terms, so the corner
spread of the two sides' transconductance ratio, which the high-gain loads follow, shows three to
four times as large, about 2.7 dB from ss_hot (OUTP 0.9 dB under OUTN) to ss_cold_lowres (1.8 dB
over), against the 2 dB that the row allows (design notes, "Gain step (low-gain mode)"). The row
stands in signoff/pending. The low-gain IIP3 is 5.6 dB above the high-gain one: the third-order
products of both modes come mostly from the boosted common-gate slice, whose gate swings with
the inverter's output, and low gain lowers the inverter's gain. The noise figure in low gain
reads about 0.1 dB low on the extraction, because the kit's default noise model gives the
conducting native switch a negative noise.

When to switch. In high gain the input 1 dB compression point at 900 MHz is -8.4 dBm, in low
gain +0.2 dBm, and the IIP3 -3.85 and +2.87 dBm (``make iip3``, results/iip3_sweep.txt,
schematic, tt), so a wanted signal or an in-band blocker above about -12 dBm at the pin, within
3.5 dB of the high-gain compression, calls for the low-gain mode. It costs 11.0 to 12.4 dB of
gain and raises the noise figure to 5.4 to 7.5 dB. After a change of GAIN_LO the gain is within
0.5 dB and the output common mode within 2 % of their final values in 0.093 us or less (step
bench). ::

   GAIN_LO  ______________/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\____________________
   READY    ~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
   gain     high         |<= 0.093 us| low                  |<= 0.093 us| high

In low gain the model solves the two outputs as coupled nodes: with i1 and i2 the two sides'
drive currents and Y the outputs' 2 x 2 admittance with the shunt in, vp - vn = (i1 (Y22 + Y21)
+ i2 (Y11 + Y12)) / (Y11 Y22 - Y12 Y21), each term from the block benches with the switches on.

Noise figure
------------

The noise figure at 900 MHz, with its margin to the 5 dB limit, at each corner (extracted, noise
bench; the resistive extraction from ``make rc-figures``, results/rc_figures.txt, at the three
corners it runs; the low-gain mode against its own 8 dB row). The stretch goal of 3.5 dB at tt is
not met: 4.08 dB is the best drawn figure, and the design notes ("Typical noise figure") give the
three recorded attempts and why the goal is out of reach on this architecture.

.. list-table::
   :header-rows: 1

   * - corner
     - extracted (dB)
     - margin to 5 dB (dB)
     - resistive extraction (dB)
     - low gain, extracted (dB)
   * - tt
     - 4.08
     - 0.92
     - 4.37
     - 6.48
   * - ss_cold
     - 3.43
     - 1.57
     - 3.70
     - 5.44
   * - ss_hot
     - 4.62
     - 0.38
     - not run
     - 7.09
   * - ff_cold
     - 3.60
     - 1.40
     - not run
     - 5.66
   * - ff_hot
     - 4.79
     - 0.21
     - 5.07
     - 7.49
   * - ss_cold_lowres
     - 3.64
     - 1.36
     - not run
     - 5.92

The shares of the excess noise factor F - 1 at tt come from the schematic (``make noise-shares
CORNER=tt`` and ``GAIN_LO=1``, which names the schematic's devices and so cannot run on the extraction), where
F - 1 = 1.47 (3.94 dB) in high gain and 3.42 (6.45 dB) in low gain.

.. list-table:: shares of F - 1 at tt, schematic
   :header-rows: 1

   * - source
     - high gain
     - low gain
   * - common-gate load M3 (all three slices)
     - 0.452
     - 0.474
   * - common-source stage M2
     - 0.336
     - 0.821
   * - sink M5 with its degeneration
     - 0.166
     - 0.166
   * - common-source load M4 (both slices)
     - 0.142
     - 0.393
   * - sense resistors
     - 0.136
     - 0.256
   * - feedforward inverter with its feed and low-gain diode
     - 0.103
     - 0.027
   * - common-gate stage M1 (cancelled)
     - 0.076
     - 0.017
   * - low-gain shunt with its switch
     - 0.001
     - 1.188
   * - low-gain source, cap and diode switches
     - 0.010
     - 0.017
   * - rest (gate feeds, amplifier, bias)
     - 0.054
     - 0.059

In low gain the shunt's own noise and the larger shares of M2 and its load make up most of the
rise; the inverter's share falls with its gain, since the second diode lowers the inverter noise
that reaches the boosted slice's gate.

Output balance
--------------

OUTP's time constant is equalised with OUTN's by 0.90 pF from OUTN to VDD; in high gain OUTP
carries the open shunt's and the low-gain switches' capacitance in place of a cap of its own
(about 0.14 pF from the extracted capacitances with the low-gain cap's switch at 20 um; its 40 um
switch adds more, which OUTN's cap, 15 rather than 14 um long, matches). The common-source coupling ratio and boosted share bring OUTN's gain up to OUTP's at
the cold corners. The table gives the worst of OUTP against minus OUTN over 400 to 960 MHz (extracted,
ac bench, rows balance_db and balance_deg).

.. list-table::
   :header-rows: 1

   * - corner
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - ss_cold_lowres
   * - amplitude (dB)
     - 0.58
     - 0.59
     - 0.93
     - 0.65
     - 0.74
     - 0.38
   * - phase from antiphase (deg)
     - 8.1
     - 7.9
     - 7.3
     - 8.6
     - 8.4
     - 7.1

Supply rejection in band
------------------------

Above the 30 MHz boost high-pass the boosted gates follow the input and the inverter, not VDD, so
supply ripple becomes source-gate ripple on M4b and reaches OUTN at about 1.7 times. The supply
slice of the common-gate load (M3c, 26 of its 38 fingers) has its gate held to VSS above about
50 MHz, so the same ripple reaches OUTP alike, and it leaves the core as common mode. The curve
below is the supply-to-differential gain of the 20 mismatch samples at three corners (extracted,
psrr bench). Over 400 to 960 MHz it stays at -17.8 dB or less at the five corners and at
-13.4 dB or less at the crossing ss_cold_lowres. Below the band, where the coupled gates'
high-pass corners lie, it rises higher, which no row bounds; the curve shows it. At 1 and 10 MHz
the 900 MHz gain stands 32.7 dB or more above it (psrr row). In low gain the in-band figure is
-12.2 dB or less (supply_band_lo) and the 1 and 10 MHz rejection 31.0 dB or more (psrr_lo).

.. image:: supply.png

Integration notes
-----------------

* RFIN pad and ESD. The benches have no pad. With 0.2 pF more at RFIN, S11 is -9.34 to -8.90 dB
  (ss_cold_lowres), which the project's row s11_pad holds at -8 dB or less at every corner, and
  the noise figure is 3.49 to 4.85 dB (ff_hot) (``make pad-figures``, results/pad_figures.txt,
  extracted); in low gain S11 is -10.53 dB or less and the noise figure 7.55 dB or less. The pad
  and its ESD must therefore add 0.2 pF or less.
* Output common mode. OUTP and OUTN sit at 0.79 V at tt and 0.60 to 0.89 V over the corners and
  the crossing (extracted, wake bench), since the reference is the bias current in res_high_po. The
  benches' mixer switches have gate and source at 0 V and draw no DC current. A mixer biased
  otherwise must be AC coupled.
* IBIAS. An outside reference must drive 10 uA into the pin (the benches use a pfet mirror from
  VDD) and stay in saturation with the pin at 0.71 V (tt). The macro opens the pin in power-down.
* Clock. 32 MHz, CMOS levels. The sequencer counts cycles, so a slower clock lengthens every state
  and a faster one shortens settle. The clock may stop while EN is low.
* Supply. The charge state draws about 1.3 mA more than the ready state for 0.25 to 0.72 us. The
  table gives the supply power once settled (extracted, wake bench, FC_CYC 0).

.. list-table::
   :header-rows: 1

   * - corner
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - ss_cold_lowres
   * - supply power (mW)
     - 12.05
     - 8.76
     - 10.16
     - 13.48
     - 14.81
     - 8.07

In low gain the supply power is 5.07 mW at ss_cold and 5.94 mW at ss_hot (wake bench, FC_CYC 0),
since the opened cells of the common-source side carry no current.

Sequencer implementation
------------------------

rtl/cusp_seq.sv is synthesised to sky130_fd_sc_hd (55 cells) by rtl/synth.sh and simulated on the
kit's transistor netlists in every bench that wakes the macro. ``make flow`` (flow/run.sh) puts
the same RTL through the stock OpenROAD flow for sky130hd on a 50 x 50 um die and times the routed
design with its extracted parasitics, a 5 % derate and a 31.25 ns clock. The flow's own synthesis
encodes the states one-hot, so its netlist (14 registers) is not the one simulated, although both
come from the same RTL.

.. list-table:: routed sequencer, ``sh flow/run.sh``
   :header-rows: 1

   * - library corner
     - setup slack (ns)
     - hold slack (ns)
   * - ss, 1.60 V, -40 C
     - 12.85
     - 0.71
   * - ss, 1.60 V, 100 C
     - 13.26
     - 0.69
   * - ff, 1.95 V, -40 C
     - 14.80
     - 0.21
   * - ff, 1.95 V, 100 C
     - 14.82
     - 0.22

Routing and the final checks left no violation. 1.95 V is the kit's fastest library, just under
the 1.98 V top of the supply range, where hold slack would be slightly smaller. The flow holds
0.1 ns of hold margin for that. EN and FC_CYC are timed as quasi-static inputs with no hold check,
since FC_CYC is set before EN rises and EN's release is synchronised.

Curves
------

``make plots`` writes these, and the supply curve shown with the supply rejection above, from the
run folders of a ``signoff run signoff/cusp.toml`` (extracted core); the ones here are from the
run of the low-gain diode change that gave the figures above, with the low-gain mode dotted.

.. image:: gain_s11.png

.. image:: noise_figure.png

.. image:: wake.png

.. image:: core_layout.png
