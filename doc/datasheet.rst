CUSP datasheet
==============

CUSP is an inductorless balun LNA hard macro for 400 to 960 MHz on SKY130 at 1.8 V (1.62 to
1.98 V, -40 to 85 C). It takes a 50 ohm single-ended input, AC coupled off chip, and gives 18 dB or
more of differential voltage gain into a passive mixer. A common-gate stage sets the match and a
common-source stage of about twice its transconductance senses the same input, so the noise and
distortion of the common-gate device cancel at the differential output. Both pfet loads are split
into a plain and a boosted slice. A current-fed inverter of gain -2.5 to -3.1 drives the
common-gate boosted slice and the input drives the common-source boosted slice at unity (double
feedforward gain boosting). A five-transistor OTA holds the output common mode at 0.8 V. A
sequencer on sky130_fd_sc_hd, clocked at 32 MHz, wakes the macro and raises READY.

Figures are marked by their source:

* extracted: the drawn core's capacitance-only extraction with the bias and the sequencer on the
  schematic, from ``signoff run signoff/cusp.toml`` in the clean-clone CI run (``bash .ci/run``);
* schematic: the same benches on the schematic core, from ``make schematic-figures``
  (results/schematic_figures.txt) or the model bench's own ac run;
* model: the real-number model (model/cusp_model.sv) with parameters from the block benches of
  model/blocks.sp at the same corner, from the model bench of the same signoff run.

The corners are tt, ss_cold (ss, 1.62 V, -40 C), ss_hot (ss, 1.62 V, 85 C), ff_cold (ff, 1.98 V,
-40 C) and ff_hot (ff, 1.98 V, 85 C), all with typical resistors and capacitors, and the crossing
ss_cold_lowres (ss_cold with low resistors and capacitors).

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
     - DC 0.53 V at tt, set inside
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
     - high enables; low powers down at once, with or without the clock
   * - CLK
     - in
     - CMOS, 32 MHz
     - sequencer clock, may stop while EN is low
   * - FC_CYC[3:0]
     - in
     - CMOS, static
     - extra fast-charge cycles, 0 to 15
   * - READY
     - out
     - CMOS
     - high once the clamp has opened and the output is valid

Power states
------------

EN low is the sequencer's asynchronous reset. EN drives the power-down switches through a kit
buffer, so power-down needs no clock. After EN rises, a two-flop synchroniser starts the sequence.

.. list-table::
   :header-rows: 1

   * - state
     - FC
     - CLAMP
     - READY
     - length
     - supply current (model, tt)
   * - off (EN low)
     - 0
     - 1
     - 0
     - until EN rises
     - 0.0004 uA
   * - sync
     - 0
     - 1
     - 0
     - 2 cycles
     - 6.83 mA
   * - charge
     - 1
     - 1
     - 0
     - 8 + FC_CYC cycles
     - 8.11 mA
   * - settle
     - 0
     - 1
     - 0
     - 16 cycles
     - 6.83 mA
   * - ready
     - 0
     - 0
     - 1
     - until EN falls
     - 6.84 mA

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
     - 0.634
     - 0.853
     - 0.188
     - 0.438
   * - ss_cold
     - 0.780
     - 0.986
     - 0.042
     - 0.306
   * - ss_hot
     - 0.777
     - 0.917
     - 0.045
     - 0.374
   * - ff_cold
     - 0.486
     - 0.904
     - 0.336
     - 0.386
   * - ff_hot
     - 0.483
     - 0.918
     - 0.339
     - 0.373
   * - ss_cold_lowres
     - 0.703
     - 0.854
     - 0.119
     - 0.437

The margin grows by about 18 ns for each extra cycle at the slow corners. FC_CYC 0 gives the
fastest wake-up, with 42 ns of margin at ss_cold. FC_CYC 4 is the recommended setting: READY comes
about 0.94 us after EN with roughly 110 ns of margin at the slow corners. Values between 0 and 15
follow the model's straight line between the two simulated ends and were not simulated on
transistors. The model (model/cusp_model.sv) holds its output invalid for this delay after EN
rises, and the sequencer's testbench checks that READY never rises before it.

Performance
-----------

Limits are those of the CUSP specification, except the rows marked as the project's own. Min and
max are over the five corners and the crossing. The psrr row holds 20 mismatch samples at each of
the five corners.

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
     - 18.41 (ff_hot)
     - 19.77
     - 20.80 (ss_cold)
     - extracted
   * - noise figure at 900 MHz (dB)
     - <= 5
     - 3.42 (ss_cold)
     - 4.08
     - 4.80 (ff_hot)
     - extracted
   * - S11, largest over 400 to 960 MHz (dB)
     - <= -8
     - -10.16 (ff_cold)
     - -9.22
     - -8.58 (ss_hot)
     - extracted
   * - 900 MHz gain over supply gain at 1 and 10 MHz (dB)
     - >= 18
     - 28.98 (ss_hot)
     - 33.10
     - 39.07 (ff_cold)
     - extracted, least sample
   * - common-mode loop phase margin (deg)
     - >= 50
     - 70.3 (ss_cold)
     - 74.7
     - 78.4 (ff_hot)
     - extracted
   * - supply power, enabled and settled (mW)
     - <= 18 at tt
     - 8.24 (ss_cold_lowres)
     - 12.32
     - 15.17 (ff_hot)
     - extracted
   * - common mode within 2 % after EN (us)
     - <= 2
     - 0.483 (ff_hot)
     - 0.634 / 0.853
     - 0.986 (ss_cold, FC_CYC 15)
     - extracted
   * - power-down current, clock stopped (uA)
     - <= 2 at ff_hot
     - 
     - 
     - 0.030 (ff_hot, 1.98 V, 85 C)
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
     - -4.42
     - 
     - extracted
   * - whole circuit woken by the sequencer, gain at 900 MHz (dB)
     - >= 14
     - 18.42 (ff_hot)
     - 19.77
     - 20.80 (ss_cold)
     - extracted
   * - inverter loop phase margin (deg)
     - >= 50
     - 101.0 (ss_cold_lowres)
     - 106.0
     - 110.2 (ff_cold)
     - extracted
   * - inverter settled after EN (us)
     - <= 2
     - 0.309 (ff_hot)
     - 0.442
     - 0.572 (ss_cold)
     - extracted
   * - model gain against the schematic, 400 to 960 MHz (dB)
     - <= 0.5
     - 0.054 (ff_hot)
     - 0.077
     - 0.119 (ss_cold_lowres)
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
     - 0.042 (ss_cold, FC_CYC 0)
     - 0.188 / 0.438
     - 0.438 (tt, FC_CYC 15)
     - extracted
   * - least real input admittance, 1 MHz to 20 GHz, project's own (mS)
     - > 0
     - 14.93 (ss_hot)
     - 16.97
     - 20.14 (ff_cold)
     - extracted

The psrr samples spread by a standard deviation of 0.41 to 0.81 dB about their corner's mean
(34.6 dB at tt, 30.2 dB at ss_hot). The noise figure is referred to a 290 K source with a
noiseless source resistor, so it holds at -40 and 85 C. The IIP3 sweep of ``make iip3``
(results/iip3_sweep.txt) gives -4.2 to -4.6 dBm from -45 to -25 dBm per tone, with a third-order
slope of 3.0.

The schematic core gives 19.02 to 21.98 dB of gain, 3.32 to 4.68 dB of noise figure (3.97 dB at tt)
and -11.26 to -9.60 dB of S11, so the drawn core costs 0.6 to 1.2 dB of gain, 0.1 dB of noise
figure and about 1 dB of S11 (results/schematic_figures.txt).

.. list-table:: model and transistors at each corner
   :header-rows: 1

   * - corner
     - gain at 900 MHz, model (dB)
     - gain at 900 MHz, schematic (dB)
     - noise figure, model (dB)
     - supply rejection, model (dB)
     - supply current, model (mA)
   * - tt
     - 20.61
     - 20.68
     - 3.97
     - 35.8
     - 6.84
   * - ss_cold
     - 21.98
     - 22.05
     - 3.32
     - 31.8
     - 5.83
   * - ss_hot
     - 21.30
     - 21.41
     - 4.43
     - 31.5
     - 6.71
   * - ff_cold
     - 19.63
     - 19.61
     - 3.53
     - 39.2
     - 6.60
   * - ff_hot
     - 19.02
     - 19.06
     - 4.68
     - 37.0
     - 7.38
   * - ss_cold_lowres
     - 20.03
     - 20.14
     - 3.54
     - 36.4
     - 5.36

The model's gain is G(f) = (gm1 + gmb1 + gds1 + |a| k3 gm3b) Z1(f) + (k2 gm2 + k4 gm4b) Z2(f),
with each coupled gate's drive and high-pass corner and each output's load taken from the block
benches. Its supply rejection is that of the nominal circuit without mismatch.

Output balance
--------------

.. list-table:: OUTP against minus OUTN, extracted
   :header-rows: 1

   * - corner
     - amplitude at 400 MHz (dB)
     - phase at 400 MHz (deg)
     - amplitude at 900 MHz (dB)
     - phase at 900 MHz (deg)
   * - tt
     - 0.80
     - -6.0
     - -0.01
     - -17.3
   * - ss_cold
     - 1.08
     - -8.6
     - -0.05
     - -20.2
   * - ss_hot
     - 0.34
     - -8.5
     - -0.90
     - -20.3
   * - ff_cold
     - 1.39
     - -4.0
     - 0.95
     - -13.9
   * - ff_hot
     - 0.58
     - -3.7
     - 0.03
     - -14.6
   * - ss_cold_lowres
     - 0.58
     - -3.5
     - -0.11
     - -14.9

The phase error grows with frequency because the common-source path carries the input coupling and
Miller load of M2. A passive mixer driven differentially takes it as a small loss of conversion
gain.

Integration notes
-----------------

* RFIN pad and ESD. The benches have no pad. With 0.2 pF more at RFIN (``make pad-figures``,
  results/pad_figures.txt, extracted) S11 is -9.51 to -8.01 dB (ss_hot) and the noise figure 3.47
  to 4.86 dB (ff_hot), 4.14 dB at tt. The pad and its ESD must therefore add 0.2 pF or less.
* Output common mode. OUTP and OUTN sit at 0.8 V at tt and 0.60 to 0.88 V over the corners and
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
     - 12.32
     - 8.96
     - 10.44
     - 13.71
     - 15.17
     - 8.24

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

``make plots`` writes these from the run folders of the last ``signoff run signoff/cusp.toml``
(extracted core).

.. image:: gain_s11.png

.. image:: noise_figure.png

.. image:: wake.png

.. image:: core_layout.png
