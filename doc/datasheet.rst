CUSP datasheet
==============

CUSP is an inductorless balun LNA hard macro for 400 to 960 MHz on SKY130 at 1.8 V (1.62 to
1.98 V, -40 to 85 C). It takes a 50 ohm single-ended input, AC coupled off chip, and gives 17.9 dB
or more of differential voltage gain into a passive mixer. A common-gate stage sets the match and a
common-source stage of about twice its transconductance senses the same input, so the noise and
distortion of the common-gate device cancel at the differential output. Both pfet loads are split
into a plain and a boosted slice. A current-fed inverter of gain -2.5 (ff_hot) to -3.0 (ss_cold)
drives the common-gate boosted slice and the input drives the common-source boosted slice at unity
(double feedforward gain boosting). Most of the common-gate load is a supply slice whose gate is
held to VSS in band, so supply ripple reaches both outputs alike and stays common mode. A
five-transistor OTA holds the output common mode at 0.8 V. A sequencer on sky130_fd_sc_hd, clocked
at 32 MHz, wakes the macro and raises READY.

Figures are marked by their source:

* extracted: the drawn core's capacitance-only extraction with the bias and the sequencer on the
  schematic, from ``signoff run signoff/cusp.toml`` in the clean-clone CI run (``bash .ci/run``);
* schematic: the same benches on the schematic core, from ``make schematic-figures``
  (results/schematic_figures.txt) or the model bench's own ac run;
* model: the real-number model (model/cusp_model.sv) with parameters from the block benches of
  model/blocks.sp at the same corner, from the model bench of the same signoff run.

Sign-off stays on the capacitance-only extraction. The same core on Magic's resistive extraction,
which adds the wire, via and contact resistance, is recorded in results/rc_figures.txt by
``make rc-figures`` (2026-12-24, ac, noise, psrr and rails benches at tt, ss_cold and ff_hot).
There the least gain is 18.35 / 18.84 / 17.46 dB at tt / ss_cold / ff_hot, 0.45 to 0.69 dB under
the capacitance-only figures, the noise figure 4.26 / 3.59 / 4.96 dB, 0.21 to 0.22 dB over them
and under the 5 dB limit, S11 -9.95 dB or less, and the supply inside the core drops at most
9.0 mV at tt (11.1 mV at ff_hot). The two gaps stand open in signoff/pending; their causes are in
the design notes.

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
     - 6.81 mA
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
     - 6.81 mA
   * - ready
     - 0
     - 0
     - 1
     - until EN falls
     - 6.80 mA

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
     - 0.618
     - 0.853
     - 0.205
     - 0.438
   * - ss_cold
     - 0.775
     - 0.968
     - 0.048
     - 0.323
   * - ss_hot
     - 0.769
     - 0.886
     - 0.054
     - 0.405
   * - ff_cold
     - 0.474
     - 0.905
     - 0.348
     - 0.386
   * - ff_hot
     - 0.462
     - 0.919
     - 0.360
     - 0.371
   * - ss_cold_lowres
     - 0.656
     - 0.854
     - 0.167
     - 0.437

The margin grows by about 18 ns for each extra cycle at the slow corners. FC_CYC 0 gives the
fastest wake-up, with 48 ns of margin at ss_cold. FC_CYC 4 is the recommended setting: READY comes
about 0.94 us after EN with roughly 120 ns of margin at the slow corners. Values between 0 and 15
follow the model's straight line between the two simulated ends and were not simulated on
transistors. The model (model/cusp_model.sv) holds its output invalid for this delay after EN
rises, and the sequencer's testbench checks that READY never rises before it.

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
     - 17.91 (ff_hot)
     - 18.91
     - 19.52 (ss_cold)
     - extracted
   * - noise figure at 900 MHz (dB)
     - <= 5
     - 3.38 (ss_cold)
     - 4.04
     - 4.75 (ff_hot)
     - extracted
   * - S11, largest over 400 to 960 MHz (dB)
     - <= -8
     - -10.04 (ff_cold)
     - -9.55
     - -9.29 (ss_cold_lowres)
     - extracted
   * - 900 MHz gain over supply gain at 1 and 10 MHz (dB)
     - >= 18
     - 33.67 (ff_hot)
     - 35.78
     - 42.74 (ss_hot)
     - extracted, least sample
   * - common-mode loop phase margin (deg)
     - >= 50
     - 65.9 (ss_cold)
     - 71.9
     - 77.0 (ff_hot)
     - extracted
   * - supply power, enabled and settled (mW)
     - <= 18 at tt
     - 8.19 (ss_cold_lowres)
     - 12.25
     - 15.08 (ff_hot)
     - extracted
   * - common mode within 2 % after EN (us)
     - <= 2
     - 0.462 (ff_hot)
     - 0.618 / 0.853
     - 0.968 (ss_cold, FC_CYC 15)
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
     - 4.04, missed
     - 
     - extracted
   * - IIP3, two tones at 900 and 920 MHz, stretch (dBm)
     - >= -15 at tt
     - 
     - -3.60
     - 
     - extracted
   * - whole circuit woken by the sequencer, gain at 900 MHz (dB)
     - >= 14
     - 17.99 (ff_hot)
     - 19.00
     - 19.63 (ss_cold)
     - extracted
   * - inverter loop phase margin (deg)
     - >= 50
     - 100.7 (ss_cold_lowres)
     - 105.8
     - 110.1 (ff_cold)
     - extracted
   * - inverter settled after EN (us)
     - <= 2
     - 0.303 (ff_hot)
     - 0.442 / 0.476
     - 0.763 (ss_cold, FC_CYC 15)
     - extracted
   * - model gain against the schematic, 400 to 960 MHz (dB)
     - <= 0.5
     - 0.065 (ss_cold)
     - 0.090
     - 0.170 (ss_cold_lowres)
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
     - 0.048 (ss_cold, FC_CYC 0)
     - 0.205 / 0.438
     - 0.438 (tt, FC_CYC 15)
     - extracted
   * - least real input admittance, 1 MHz to 20 GHz, project's own (mS)
     - > 0
     - 14.88 (ss_hot)
     - 16.93
     - 20.07 (ff_cold)
     - extracted
   * - supply-to-differential gain, largest over 400 to 960 MHz, project's own (dB)
     - <= -10
     - -24.02 (ff_hot)
     - -17.04
     - -12.20 (ss_cold_lowres)
     - extracted, worst sample
   * - output amplitude balance, worst over 400 to 960 MHz, project's own (dB)
     - <= 1
     - 0.24 (ss_cold_lowres)
     - 0.26
     - 0.73 (ff_cold)
     - extracted
   * - output phase from antiphase, worst over 400 to 960 MHz, project's own (deg)
     - <= 10
     - 4.8 (ss_cold_lowres)
     - 6.4
     - 7.1 (ss_cold)
     - extracted
   * - S11 with 0.2 pF at RFIN, largest over 400 to 960 MHz, project's own (dB)
     - <= -8
     - -9.40 (ff_cold)
     - -8.92
     - -8.69 (ss_hot)
     - extracted

Where two tt figures are given they are for FC_CYC 0 and 15. The psrr samples spread by a standard
deviation of 0.56 to 1.44 dB about their corner's mean (37.1 dB at tt, 34.3 dB at ff_hot), the
supply_band samples by 0.76 to 1.61 dB (-19.6 dB at tt, -14.9 dB at ss_cold_lowres). The noise
figure is referred to a 290 K source with a noiseless source resistor, so it holds at -40 and
85 C. The IIP3 sweep of ``make iip3`` (results/iip3_sweep.txt, extracted) gives -3.45 to
-3.81 dBm from -45 to -25 dBm per tone, with a third-order slope of 3.04, and -3.05 dBm at
-20 dBm.

The schematic core gives 18.77 to 21.04 dB of gain, 3.24 to 4.59 dB of noise figure (3.89 dB at tt)
and -11.35 to -10.52 dB of S11, so the drawn core costs 0.9 to 1.5 dB of gain, 0.15 dB of noise
figure and about 1.2 dB of S11 (results/schematic_figures.txt). The in-band supply match was set on
the extraction, whose wiring and junctions the schematic only estimates. On the schematic one of
the 120 supply_band samples reaches -9.3 dB (ss_cold_lowres), so the row holds for the drawn
core only.

.. list-table:: model and transistors at each corner
   :header-rows: 1

   * - corner
     - gain at 900 MHz, model (dB)
     - gain at 900 MHz, schematic (dB)
     - noise figure, model (dB)
     - supply rejection, model (dB)
     - supply current, model (mA)
   * - tt
     - 20.15
     - 20.22
     - 3.89
     - 39.0
     - 6.80
   * - ss_cold
     - 21.18
     - 21.24
     - 3.24
     - 41.1
     - 5.80
   * - ss_hot
     - 20.29
     - 20.38
     - 4.33
     - 41.5
     - 6.67
   * - ff_cold
     - 19.53
     - 19.52
     - 3.48
     - 36.8
     - 6.57
   * - ff_hot
     - 18.81
     - 18.87
     - 4.59
     - 36.1
     - 7.33
   * - ss_cold_lowres
     - 19.71
     - 19.86
     - 3.45
     - 44.7
     - 5.33

The model's gain is G(f) = (gm1 + gmb1 + gds1 + |a| k3 gm3b) Z1(f) + (k2 gm2 + k4 gm4b) Z2(f),
with each coupled gate's drive and high-pass corner and each output's load taken from the block
benches. Its supply rejection is that of the nominal circuit without mismatch.

Noise figure
------------

The noise figure at 900 MHz, with its margin to the 5 dB limit, at each corner (extracted, noise
bench; the resistive extraction from ``make rc-figures``, results/rc_figures.txt, at the three
corners it runs). The stretch goal of 3.5 dB at tt is not met: 4.04 dB is the best drawn figure,
and the design notes ("Typical noise figure") give the three recorded attempts and why the goal
is out of reach on this architecture.

.. list-table::
   :header-rows: 1

   * - corner
     - extracted (dB)
     - margin to 5 dB (dB)
     - resistive extraction (dB)
   * - tt
     - 4.04
     - 0.96
     - 4.26
   * - ss_cold
     - 3.38
     - 1.62
     - 3.59
   * - ss_hot
     - 4.55
     - 0.45
     - not run
   * - ff_cold
     - 3.58
     - 1.42
     - not run
   * - ff_hot
     - 4.75
     - 0.25
     - 4.96
   * - ss_cold_lowres
     - 3.59
     - 1.41
     - not run

The shares of the excess noise factor F - 1 at tt come from the schematic (``make noise-shares
corner=tt``, which names the schematic's devices and so cannot run on the extraction), where
F - 1 = 1.45 (3.89 dB); the extraction adds 0.09 to it (1.53).

.. list-table:: shares of F - 1 at tt, schematic
   :header-rows: 1

   * - source
     - share of F - 1
     - percent of the device noise
   * - common-gate load M3 (all three slices)
     - 0.435
     - 30.0
   * - common-source stage M2
     - 0.349
     - 24.1
   * - sink M5 with its degeneration
     - 0.166
     - 11.4
   * - common-source load M4 (both slices)
     - 0.154
     - 10.6
   * - sense resistors
     - 0.132
     - 9.1
   * - feedforward inverter with its feed
     - 0.099
     - 6.8
   * - common-gate stage M1 (cancelled)
     - 0.062
     - 4.3
   * - rest (gate feeds, amplifier, bias)
     - 0.054
     - 3.7

Output balance
--------------

OUTP's time constant is equalised with OUTN's by 0.12 pF from OUTP to VSS and 0.84 pF from OUTN to
VDD, and the common-source coupling ratio and boosted share bring OUTN's gain up to OUTP's at the
cold corners. The table gives the worst of OUTP against minus OUTN over 400 to 960 MHz (extracted,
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
     - 0.26
     - 0.60
     - 0.64
     - 0.73
     - 0.36
     - 0.24
   * - phase from antiphase (deg)
     - 6.4
     - 7.1
     - 6.5
     - 6.1
     - 5.8
     - 4.8

The amplitude difference is largest in the lower half of the band and the phase error at its top,
where the inverter's delay on the common-gate boost path is left.

Supply rejection in band
------------------------

Above the 30 MHz boost high-pass the boosted gates follow the input and the inverter, not VDD, so
supply ripple becomes source-gate ripple on M4b and reaches OUTN at about 1.7 times. The supply
slice of the common-gate load (M3c, 26 of its 38 fingers) has its gate held to VSS above about
50 MHz, so the same ripple reaches OUTP alike, and it leaves the core as common mode. The curve
below is the supply-to-differential gain of the 20 mismatch samples at three corners (extracted,
psrr bench). Over 400 to 960 MHz it stays at -14.7 dB or less at the five corners and at
-12.2 dB or less at the crossing ss_cold_lowres, so the 900 MHz gain stands 30.8 dB or more above
it. Below the band, where the coupled gates' high-pass corners
lie, it rises to -9.5 dB near 67 MHz (ff_cold), which no row bounds. At 1 and 10 MHz the 900 MHz
gain stands 33.7 dB or more above it (psrr row).

.. image:: supply.png

Integration notes
-----------------

* RFIN pad and ESD. The benches have no pad. With 0.2 pF more at RFIN, S11 is -9.40 to -8.69 dB
  (ss_hot), which the project's row s11_pad holds at -8 dB or less at every corner, and the
  noise figure is 3.44 to 4.81 dB (ff_hot), 4.10 dB at tt (``make pad-figures``,
  results/pad_figures.txt, extracted). The pad and its ESD must therefore add 0.2 pF or less.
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
     - 12.25
     - 8.92
     - 10.38
     - 13.63
     - 15.08
     - 8.19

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
clean-clone CI run of commit 899b982.

.. image:: gain_s11.png

.. image:: noise_figure.png

.. image:: wake.png

.. image:: core_layout.png
