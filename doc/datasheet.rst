CUSP datasheet
==============

CUSP is an inductorless balun LNA for 400 to 960 MHz on SKY130 at 1.8 V. It gives 18 dB or more of
differential voltage gain from a 50 ohm single-ended input, drives a passive mixer, and is woken
by its own sequencer from a 32 MHz clock. The core (signal path, common-mode loop and switches) is
drawn and clean in DRC and LVS, and the figures of the results table in the README come from its
extracted netlist with the bias and the sequencer on the schematic. The figures further down this
page are from the schematic run of the first whole circuit, before the RF devices were split into
2.5 um fingers, and are kept until the datasheet is rewritten with the model. The real-number
model is not built.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - RFIN
     - in
     - 50 ohm single-ended input, AC coupled off chip (1 nF in the benches), DC near 0.53 V
   * - OUTP, OUTN
     - out
     - differential output to the passive mixer, common mode 0.8 V (OUTP is the M1 drain)
   * - IBIAS
     - in
     - 10 uA sunk from an outside reference, opened in power-down
   * - EN
     - in
     - high enables; low powers down at once, with or without the clock
   * - CLK
     - in
     - 32 MHz
   * - FC_CYC[3:0]
     - in
     - extra fast-charge cycles, 0 to 15
   * - READY
     - out
     - high once the clamp has opened

Operation
---------

The common-gate stage M1 (360 um, 1.0 mA) sets the match and the common-source stage M2 (300 um,
4.4 mA) senses the same input. Each pfet load has a plain and a boosted slice. The feedforward
inverter (0.9 mA, gain -2.7 to -3.5 over the corners) drives the common-gate boosted slice, and the
input drives the common-source boosted slice at unity, both through 2 pF and a 25 MHz high-pass.
The output common mode is held at 0.8 V (0.61 to 0.94 V over the res_high_po corners) by a
five-transistor OTA whose 20 pF dominant pole is returned to VDD.

.. list-table:: power states
   :header-rows: 1

   * - state
     - FC
     - CLAMP
     - READY
     - length
   * - off (EN low)
     - 0
     - 1
     - 0
     - every current path open, IBIAS opened, clock may stop
   * - sync
     - 0
     - 1
     - 0
     - 2 cycles
   * - charge
     - 1
     - 1
     - 0
     - 8 + FC_CYC cycles: bias filters charged by 5x replicas, CMO preset to a 400 uA replica
   * - settle
     - 0
     - 1
     - 0
     - 16 cycles
   * - ready
     - 0
     - 0
     - 1
     - until EN falls

READY rises 0.82 us after EN at FC_CYC 0 and 1.29 us at FC_CYC 15. Depending on where EN falls
between clock edges, READY can come up to 31 ns later, so at FC_CYC 15 it can reach 1.31 us.

Performance
-----------

Limits are those of the CUSP specification. The crossing ss_cold_lowres (ss, 1.62 V, -40 C, low
resistors and capacitors) is a corner of the project's own configuration.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - ss_cold_lowres
   * - gain, least over 400 to 960 MHz (dB)
     - >= 14
     - 20.30
     - 21.92
     - 21.27
     - 19.30
     - 18.26
     - 20.28
   * - noise figure at 900 MHz (dB)
     - <= 5
     - 3.99
     - 3.36
     - 4.48
     - 3.43
     - 4.70
     - 3.57
   * - S11, largest over 400 to 960 MHz (dB)
     - <= -8
     - -9.84
     - -9.17
     - -8.98
     - -10.71
     - -10.30
     - -9.59
   * - PSRR, least of 20 mismatch samples (dB)
     - >= 18
     - 33.5
     - 28.9
     - 28.9
     - 36.5
     - 34.7
     - not run
   * - common-mode loop phase margin (deg)
     - >= 50
     - 75.6
     - 70.7
     - 72.4
     - 78.9
     - 80.0
     - 72.6
   * - inverter loop phase margin (deg)
     - >= 50
     - 105.8
     - 102.0
     - 102.8
     - 109.2
     - 109.5
     - 100.7
   * - common mode settled, FC_CYC 0 / 15 (us)
     - <= 2
     - 0.57 / 0.83
     - 0.74 / 1.03
     - 0.75 / 1.01
     - 0.44 / 0.91
     - 0.45 / 0.92
     - 0.61 / 0.83
   * - inverter settled (us)
     - <= 2
     - 0.41
     - 0.57
     - 0.56
     - 0.26
     - 0.27
     - 0.43
   * - READY after settling, FC_CYC 0 (us)
     - >= 0
     - 0.26
     - 0.09
     - 0.07
     - 0.38
     - 0.37
     - 0.21
   * - whole-circuit gain at 900 MHz (dB)
     - >= 14
     - 20.29
     - 21.90
     - 21.26
     - 19.29
     - 18.26
     - 20.27
   * - inverter gain at 900 MHz
     - -2 to -4
     - -3.18
     - -3.47
     - -3.34
     - -2.84
     - -2.69
     - -3.25
   * - amplifier tail voltage (V)
     - >= 0.05
     - 0.29
     - 0.23
     - 0.39
     - 0.18
     - 0.32
     - 0.08
   * - clamp differential during charge (mV)
     -
     - 168
     - 51
     - 228
     - 46
     - 82
     - 33

.. list-table:: figures at one corner
   :header-rows: 1

   * - figure
     - limit
     - value
     - corner
   * - supply power, enabled and settled
     - <= 18 mW
     - 13.2 mW
     - tt
   * - power-down current, VDD and IBIAS, clock stopped
     - <= 2 uA
     - 0.012 uA
     - ff_hot
   * - noise figure at 900 MHz (stretch)
     - <= 3.5 dB
     - 3.99 dB, missed
     - tt
   * - IIP3, two tones at 900 and 920 MHz of -30 dBm (stretch)
     - >= -15 dBm
     - -4.6 dBm
     - tt

The noise figure is referred to a 290 K source with a noiseless source resistor, so it holds at
-40 and 85 C. The IIP3 sweep of ``make iip3`` (results/iip3_sweep.txt) gives -4.2 to -4.6 dBm
from -45 to -25 dBm per tone, with a third-order slope of 3.0. READY rises after the common mode
has settled at every corner, 0.07 us after it at the least (ss_hot, FC_CYC 0).

Curves
------

The curves are written by ``make plots`` (doc/plots.py), from the ac and noise benches at three
corners, on the schematic.

.. image:: gain_s11.png

.. image:: noise_figure.png

Not yet characterised
---------------------

Extracted figures, the real-number model and its agreement with the transistors, the sequencer's
logic bench and its place-and-route slack are not built yet. They stand in signoff/pending.
