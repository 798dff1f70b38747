Design notes
============

Each note records a failure met while the circuit was designed, with its cause and the fix.
Figures are from the schematic benches named in each note.

Feedforward inverter noise
--------------------------
The first sizing had a boosted slice of one third of the common-gate load and gave a noise figure
of 6.8 dB at typical. The inverter's noise is not cancelled, and it reaches OUTP in proportion to
the boost, so it was 55 % of the output noise. The boosted slice was cut to one sixth and the
inverter was given more current, which brought the figure to 4.5 dB.

Common-gate gate without a bypass
---------------------------------
With M1's gate fed only from its diode replica, the input impedance resonated near 450 MHz and
S11 was positive in part of the band. The replica's 1 kohm behind the gate capacitance forms an
active inductor. VCG is now held by 10 pF at the gate.

Match conductance lost to the output resistance of M1
-----------------------------------------------------
An ac run at ff_hot with the input admittance printed gave S11 of -9.3 dB and only 14 mS of real
input conductance, against the 20 mS of the match. At 0.15 um, M1 has 400 ohm of output
resistance, and the boosted output returns current through it to the input. At 0.18 um the same
run gave 19 mS and -11.8 dB.

Noise figure at the hot corners
-------------------------------
The first full run gave 5.26 dB at ff_hot and 5.0 dB at ss_hot. The common-gate load was the
largest share (33 %), and its noise scales with its current over the square of gm1. M1 now runs at
1.0 mA in a wider device, with 291 ohm of degeneration under M5 and M2 and M4 scaled up by 1.25.
This gives 4.69 dB at ff_hot and 4.47 dB at ss_hot. Longer load channels were tried and dropped,
because a 0.3 um pfet_01v8 carries about 50 times less current than a 0.15 um one at the same
gate voltage.

Inverter current source at ss
-----------------------------
The 40 um current source of the inverter could not deliver 1 mA at ss and 1.62 V, even with its
gate at 0 V. It is now 80 um wide, and its bias diode 8 um, so its gate stays about 0.35 V above
ground at typical.

Reference switch at ss and -40 C
--------------------------------
A standard nfet in series with IBIAS passed only 5.7 uA of the 10 uA at ss, -40 C and 1.62 V,
because its source sits at the 0.7 V reference gate. The switch is an nfet_01v8_lvt.

Bias filters too slow for fast-charge
-------------------------------------
Shorting the 50 kohm filter resistors during fast-charge still left VCG and VB5 about 0.5 us from
their final values, because the replicas alone charge the 10 pF filter caps. While FC is high a
5x copy of each replica joins it, switched at its gates, and the filters settle within 1 % in
205 ns or less at the five corners (block bench tests/bias_check.sp). The pfet halves of the filter
switches are lvt, since neither standard half conducts near 1 V at ss, -40 C and 1.62 V.

Sequencer on a coarse time step
-------------------------------
The first wake run raised READY after 11 cycles at fc_cyc 0 instead of 26. With a 1 ns (or, with
method=gear, 0.5 ns) step, one counter flop of the kit's transistor netlist caught a glitch just
after a clock edge and miscounted. The wake and func benches bound the step at 0.1 ns, where the
count is right at every corner.
A later try let the step grow to 0.5 ns between clock edges, which ran the extracted wake bench
three times faster and agreed within 0.3 ns at tt. At ff_cold with FC_CYC 15 the sequencer
miscounted again and READY came 2.82 us after EN, so the 0.1 ns bound stays.

Clock harmonic in the tone window
---------------------------------
The func bench first read 0.5 dB more gain than the ac bench. The 28th harmonic of the 32 MHz
clock lies at 896 MHz and leaked into a 100 ns window. The window is now 250 ns, a whole number of
periods of both the tone and the clock, and the two benches agree within 0.1 dB.

Weak common-mode preset
-----------------------
During fast-charge the outputs fell to 0.05 V, and the common mode settled only at the moment READY
rose. The replica that presets CMO carried 100 uA into the 20 pF of the dominant pole, so CMO was
still at 1.0 V when charge ended, while M1 and M2 were already biased. The replica now carries
400 uA, and the common mode settles 0.15 us before READY at typical.

Amplifier mirror out of headroom
--------------------------------
At ss_hot with fc_cyc 0 the common mode settled only at 2.2 us. After fast-charge the outputs
overshot to 1.4 V, and CMO then recovered at 0.1 V/us instead of the 1 V/us that the tail allows.
The mirror of the common-mode amplifier was made of 1 um pfet_01v8, which needs 1.2 to 1.35 V of
source-gate voltage at 10 uA. Its diode node sat 25 mV above the tail, so the input device on
that side was a closed switch and both halves of the pair conducted. The mirror is now 0.15 um
long, and the wake bench gives 0.92 us at ss_hot and 0.80 us or less at the other corners. The loop
gain fell from 46 to 52 dB to 30 to 41 dB, which leaves a common-mode error of 11 mV or less.

Preset switch at 1.62 V
-----------------------
With the short mirror, READY at ss_hot and fc_cyc 0 still rose 0.10 us before the common mode had
settled. The 4 um transmission gate that presets CMO has several kohm at 1.62 V and ss, so the
20 pF of the dominant pole was still 60 mV above the replica when charge ended, and the outputs
sat near ground through the whole charge. The gate is now 40 um, and the common mode settles
before READY at every corner.

Simulator mode
--------------
Block benches run by hand gave a reference 17 % higher than the signoff runs. The kit's models
expect ngspice's HSPICE-compatible mode (ngbehavior=hsa), which signoff sets and a plain ngspice
run does not. The block benches under tests/ now run with their own .spiceinit.

Amplifier tail at the low-resistor crossing
-------------------------------------------
With slow, cold transistors and low resistors the reference is 0.61 V, and the tail of the
common-mode amplifier kept only 51 mV. The input pair was widened from 20 um to 60 um to lower its
gate-source voltage, which leaves 80 mV. The cost is a common-mode error of 9.7 mV at ss_cold
instead of 6.9 mV.

Replica ratios in narrow fingers
--------------------------------
Splitting M1, M2 and M5 into 2.5 um fingers moved M2 from 4.4 mA to 3.4 mA and lowered gm1 from
19.8 mS to 17.6 mS at typical, because the kit's models are binned on the finger width and the
bias replicas were still single 15 to 18 um fingers. Each replica now has the finger width of the
device that it copies, which brought the currents back within 1 %.

Match conductance in narrow fingers
-----------------------------------
In 2.5 um fingers at 0.18 um, gds1 rose from 0.93 mS to 1.26 mS, and the boosted output returns
(gain - 1) times gds1 from the match conductance. S11 at typical fell from -9.8 dB to -9.1 dB on
the schematic and to -8.06 dB on the first extraction, where ff_hot missed the limit at -7.75 dB.
A wider M1 only added gate capacitance and made S11 worse. M1 is now 0.25 um long at the same
width, which gives -10.3 dB at typical on the schematic and -8.51 dB or better on the extraction.

Parasitics at the coupled gates
-------------------------------
The first extraction lost about 1 dB of S11 at every corner. Dropping groups of extracted
capacitors from the netlist showed that most of it sits at G2, G4B and INVG (MIM bottom plates,
gate lines and the gate-to-drain fringe of the finger arrays, which the output swing multiplies),
and that the capacitance on RFIN itself costs only 0.2 dB. Halving any one coupling capacitor gave
back less than 0.15 dB, so the loss was recovered in the match conductance (see above) rather
than in the layout.

Buses over gate lines
---------------------
The first drawn core ran the RFIN, OUTP and OUTN buses on metal4 between the rows, over the
metal3 gate lines. Each bus now lies over a source or drain bar of its own net and crosses the
gate lines only where a strap must, which removed 2.5 fF of gate-to-output coupling on G2, 6 fF
on G4B and 6 fF from RFIN to the bias gates. S11 gained only 0.12 dB, because most of that
coupling is in the finger arrays themselves.

Abutted guard rings
-------------------
Generated devices abutted at the pitch of their guard rings shared a ring side, but the contacts
of the two ring corners came closer than the mcon and metal1 spacing. Every neighbour now keeps
0.5 um between ring centre lines.

MIM arrays with several columns
-------------------------------
The kit's MIM generator joins the top plates of a column but not of neighbouring columns, and the
bottom-plate strip of each column lies between the columns on metal4. A bus across the array
would short the two plates. The couplings on the signal path are single columns mirrored so that
the strip faces away from the bus, and the large bypass arrays join their top plates above the
array.

Planted circuit fault after the core was drawn
----------------------------------------------
The planted fault in M1's schematic would change only the schematic, which the project
configuration no longer simulates for the core, so its s11 row could not see it. The circuit fault of that
configuration now sits in the bias, which stays schematic (the sink replica's degeneration
entered at a tenth of its length), and fails s11. The drawn core has its own layout fault.

Whole-circuit transients on the extraction
------------------------------------------
With the sign-off command's own extraction, where every finger is a device of its own (740 in the
core), one wake run took more than 17 minutes on a loaded machine, against 2 to 5 minutes on the
schematic, and the wake bench holds two copies of the LNA. layout/extract.tcl now writes the
simulation netlist with Magic's parallel devices merged into one instance with M (72 devices),
and the kit's mismatch parameter mult carries the same count, so a merged device keeps the
mismatch of its whole area. The transient benches also use KLU. One wake run then takes about
6.6 minutes on an idle core. At every corner the merged netlist and the command's own extraction
agree within 0.07 dB in gain, S11 and noise figure (ac and noise at all six corners, both
netlists), the merged one being the better by that much on S11 at ss_hot (-8.58 dB against
-8.51 dB).

Model output load read with the source in place
-----------------------------------------------
The first model bench took each output's load from a test current with the 50 ohm source at rest,
and the model's gain came out 1.0 dB above the schematic's at tt. Held only by the source, the pin
moves with the test current, so M1 is degenerated and its drain looks far stiffer than it is in
the gain from the pin voltage. The load is now read with the pin held at ac ground, and the model
agrees with the schematic within 0.12 dB at every corner (model bench, ``signoff sim`` of bench
model at every corner).

High-pass corner fitted at the wrong frequency
----------------------------------------------
The model bench first fitted each coupled gate's high-pass corner from its drive at 20 MHz, then
at 10 MHz. At ss_cold the common-source gate's drive at 10 MHz was a little above its in-band value,
the fit took the root of a negative number and the bench failed on a missing figure. That corner
sits near 2 MHz, so its drive is now read at 1 MHz and the boosted gates' at 10 MHz.

Circuit fault that moves the model
----------------------------------
The preset switch at a tenth of its width is the slip the wake bench was built to catch, but the
switch is part of the drawn core, so a patch of its schematic does not reach the extracted
benches. The fault was moved to the common-source mirror output in the bias, entered with l=5
instead of 0.5. In the model bench at tt (schematic, by hand in a copy) gm2 fell from 54 to 6.6 mS,
the gain to 10.5 dB, S11 to -2.3 dB and the noise figure rose to 5.4 dB. A first try at a tenth of
the width put the fingers at 0.4 um, under the kit's least bin, and only halved gm2.

The following notes come from the work on the core's margins. Their figures are from ``signoff
sim signoff/cusp.toml`` runs of the benches named, on the extracted core with trial devices added
to its netlist and to the schematic, unless a note names the drawn layout.

In-band supply ripple reached the outputs unequally
---------------------------------------------------
Above the 30 MHz boost high-pass the boosted gates follow RFIN and INVO, not VDD, so the supply
reached OUTN through M4b at about 1.8 times and OUTP through M3b at about 0.3 times. A psrr run
swept to 1 GHz gave -2.1 to +2.0 dB of supply-to-differential gain over 400 to 960 MHz. Referring
the whole plain slice of the common-gate load to VSS at RF (3 kohm from CMG, 2 pF to VSS) overshot,
with 2.1 times on OUTP against 1.5 times on OUTN at tt and 400 MHz. Two thirds of it gave -13.9 to
-27.4 dB. The supply slice now holds 26 of the 32 unboosted fingers.

A balance cap to VSS undid the supply match
-------------------------------------------
0.52 pF from OUTN to VSS equalised the output time constants and brought the phase error from
21 to 7 degrees, but the in-band supply gain rose from -13.9 to -7.0 dB at ss_cold. OUTN carries
about 1.7 times the supply ripple, so a cap to VSS loads its ripple 1.7 times as hard as its
signal. Returned to VDD the same cap loads the ripple only 0.7 times as hard, which gave -10.5 dB.

The supply residual rose with frequency
---------------------------------------
With the balance cap to VDD the 20 mismatch samples at ss_cold still reached -9.4 dB. The input
pin picks up 0.05 to 0.09 times the supply from 400 to 960 MHz (ss_cold), and the signal gain
carries that to the differential output, so OUTN's ripple fell faster with frequency than OUTP's
and the samples with the highest gain missed. Doubling the bias replicas of M5 and M2, or the
pfet mirror, did not narrow the spread and was not kept. 0.12 pF from OUTP to VSS, with the OUTN
cap grown to 0.8 pF to keep the phase balance, made both ripples fall alike. The worst sample over
the five corners and the crossing went to -12.0 dB (ss_cold_lowres, drawn layout, clean-clone run).

Supply slice gate cap
---------------------
With 2 pF on the supply slice's gate the 10 MHz supply gain rose from -15 to -5 dB at tt, because
that gate's corner (26 MHz) sat lower than M4b's. With 1 pF the two corners lie close and the
10 MHz figure fell to -23 dB, and psrr rose from 30 to 36 dB or more in that trial. The drawn gate
takes 0.47 pF with 6.9 kohm (a 49 MHz corner), since only a 14 um band above the common-gate load
was free.

Output amplitude balance at the cold corners
--------------------------------------------
With the balance caps in, OUTP was 1.6 dB above OUTN at 400 to 550 MHz at ff_cold. The common-source
coupling from 5 to 8.3 pF raised the gate's coupling ratio and took 0.4 dB off, and the boosted share
of the common-source load from 310 to 370 um another 0.2 dB, for 0.75 dB at most. Cutting the
common-gate boost by one finger, with the coupling left at 5 pF, left 0.99 dB.

Common mode settled after READY
-------------------------------
With the 8.3 pF coupling and the 10 kohm gate feed of M2, the common mode settled 72 ns after READY
at ss_cold with FC_CYC 0 (wake), because the gate's time constant had grown from 58 to 91 ns. The
feed is now 6 kohm, and the margin is 47 ns at ss_cold and 44 ns at ss_hot.

Two-finger cells in the common-gate load
----------------------------------------
With the plain slice drawn as two cells of two fingers, the extraction put the whole OUTP diffusion
of the array (18 um2) on the merged plain device, which carries M=4, and the phase error rose from
7.3 to 10.2 degrees at tt. The plain cells keep three fingers and the supply slice two cells of 13,
so the array has 32 unboosted fingers instead of 30. The merged netlist then gives every finger its
own diffusion again.

Band edges missed by the sweep
------------------------------
The band figures were read on a sweep of 40 points a decade, whose last point below 960 MHz is
944 MHz, so a worst value at the upper band edge was read short. The ac and psrr benches now read
the band on a 10 MHz grid from 400 to 960 MHz, and the balance test's stand-in showed the
difference (12.05 against 12.19 degrees).

Caps beside the gate lines
--------------------------
The first placement put the two caps above the common-gate load 1.1 um from its gate line, under
the kit's 1.2 um from a bottom plate to other metal3 and 1.34 um from a MIM to it. They were moved
up, and the gate cap shortened to 11.5 um.

Supply match on the schematic
-----------------------------
The supply slice's share and the output caps were set on the extracted core. On the schematic
core (``make schematic-figures``) one of the 120 supply_band samples reached -8.6 dB, at
ss_cold_lowres, while the extraction gives -12.0 dB or less. The match rests on the output
junction and wiring capacitance, which the schematic carries only as device estimates.

Supply rails of the drawn core
------------------------------
The first drawing fed VDD and VSS from south-edge pins up 0.5 um metal2 rails, and each RF row
reached them through two 0.23 um metal1 lines with one via1 each. The rails carried about 6.8 mA
against 1.4 mA, and M2's 4.4 mA passed the lines and vias at 4 to 15 times their rating. The
capacitance-only extraction shows no drop, so every row was met. On Magic's resistive extraction
(``make rc-figures``) the VSS nodes inside the core rose 113 mV and the VDD nodes fell 72 mV at tt,
the gain was 13.2 dB and the noise figure 5.58 dB.

The rails are now metal5 trunks over the whole height of the core, VSS on the west and VDD on the
east, with their pins at the south ends where the macro's straps arrive. A metal5 finger runs from
each trunk over every row that carries supply current, and every source bar under a finger is tied
up to it by stacks of four via2, four via3 and one via4 cut, set half a tab step from the gate tabs.
The rings of the common-gate stage and its sink carry no current and are tied by single-cut stacks.
The table gives each part at ff_hot, with the currents of the schematic operating point at ff,
1.98 V and 85 C, against the kit's tech LEF (metal1 and metal2 2.8 mA/um, metal3 and metal4
6.8 mA/um, metal5 10.17 mA/um, via1 0.29 mA, via2 and via3 0.48 mA, via4 2.49 mA a cut).

.. list-table::
   :header-rows: 1

   * - part
     - drawn
     - carries at ff_hot
     - rating
   * - VSS trunk
     - metal5, 19.5 um
     - 7.1 mA, all the core's VSS current
     - 198 mA
   * - VDD trunk
     - metal5, 7.7 um (19.2 um south of the rows)
     - 7.1 mA
     - 78 mA
   * - VSS finger over M2 and the degeneration units
     - metal5, 6 um
     - 6.0 mA (M2 4.9 mA, M1 1.1 mA)
     - 61 mA
   * - VDD finger over M4
     - metal5, 6 um
     - 4.9 mA
     - 61 mA
   * - fingers over M3, the inverter and its feed
     - metal5, 4 um each
     - 1.1 mA each
     - 40 mA
   * - source stacks
     - four via2, four via3, one via4 cut
     - 0.41 mA (M2, 12 stacks), 0.33 mA (M4, 24), 0.55 mA (inverter feed, 2), 0.3 mA or less
       elsewhere
     - 1.9 mA
   * - source bars between stacks
     - metal2, 1.16 um
     - 0.6 mA or less
     - 3.2 mA
   * - via1 on a source strip
     - one cut a strip
     - 0.27 mA (inverter feed, 10 um fingers), 0.08 mA (M2)
     - 0.29 mA
   * - M2 drain stacks
     - two via2 and two via3 cuts
     - 0.61 mA
     - 0.96 mA
   * - degeneration unit heads
     - nine via1, seven via2, seven via3 cuts, two via4 at the VSS end
     - 0.55 mA each
     - 2.6 mA
   * - RF buses
     - metal4, 2.15 um (RFIN), 0.6 um (OUTP, OUTN, SINK)
     - 1.1 mA (RFIN, SINK), under 2.5 mA (OUTN, between M2's and M4's risers)
     - 14.6 and 4.1 mA
   * - common-mode region's supply buses
     - metal4, 1 um
     - 0.03 mA when settled
     - 6.8 mA

The inverter feed's via1 cuts are closest to their rating, because its 10 um fingers collect
twice a finger's current on each inner strip.

Gate feeds on the resistive extraction
--------------------------------------
With the new rails the resistive extraction still gave 4.56 dB of noise figure at tt against
4.10 dB without resistance. A noise run of that netlist with every contribution written out put
16.6 % of the output noise in extracted wires: M2's gate net 4.2 %, M4b's 3.7 %, M3c's 1.9 %, VDD
1.8 %, VSS 1.6 % and the inverter's input 0.8 %. Each gate net's resistance is multiplied by its
device's transconductance. M4b's gate came from Cb4 down an 82 um metal2 line 0.28 um wide (about
37 ohm), because it had to cross M2's gate line, and M2's gate came from Ccs over a 47 um line
0.5 um wide. Setting the resistors of all five gate nets to 1 mohm in a copy of the netlist gave
4.17 dB.

M2's gate is now fed by a 3 um metal3 strap, and Ccs's five units are joined along their right
edges next to it, so that none reaches the strap only through the kit's 0.5 um strip on the far
side. M4b's feed is 2 um of metal3, with a 2 um metal2 hop under M2's strap, and Cb4's two units
are joined the same way. The hops of M3c's gate line have two via3 cuts each and the supply slice
cap's VSS plate goes straight up to the inverter's VSS finger. The inverter's input line is 2 um
and 1.5 um wide. On the layout of that step the noise figure was 4.35 dB at tt. The figures of
the final layout follow below.

Input bus resistance
--------------------
The RFIN bus was 0.6 um of metal4 from the pin at the west end to M1's sources 60 to 150 um away,
about 11 ohm end to end, while Ccs, Cin and Cb4 take the input at the pin. The common-gate path
therefore saw less signal than the common-source path. In a copy of the resistive netlist with
every resistor set to 1 mohm except RFIN's, the gain was 18.62 dB against 19.01 dB with none, and
the outputs were 1.09 dB apart against 0.30 dB. The bus is now 2.15 um wide up to the bias gate
lines above it. A 6 um plate over those lines was tried first and added 31 fF at the input, which
took S11 with the pad at the crossing ss, 1.62 V, 85 C with low res and cap from -7.92 to
-7.81 dB; the 2.15 um bus adds 14 fF and gives -7.84 dB there.

Contact resistance inside the fingers
-------------------------------------
The resistive extraction still gives less gain than the capacitance-only one, and leaves the
outputs about 18 mV apart at DC where the capacitance-only netlist gives 3 mV. Magic's resistive
extraction puts each finger's source and drain contacts (185 ohm a licon cut on n diffusion and
585 ohm on p diffusion in its tech file) and the diffusion between them and the gate into the
netlist, which the transistor model does not hold. M2's 120 fingers then carry about 0.6 ohm of
contact resistance in their sources, which lowers its current and transconductance. With every
resistor set to 1 mohm except those at the transistors' sources and drains, the gain was 18.62 dB
against 19.00 dB and the outputs 19.5 mV apart. The drawn fingers are fully contacted, so this is
recorded and not mended; more current or width in M2 would buy it back at the cost that the noise
figure work weighs.

Drawing the new network
-----------------------
The first drawing of the degeneration units' VSS arrays left the metal5 finger 0.12 um short of
the via4 enclosure, and the wider M4b feed was 1.3 um from the MIM column against the kit's 1.34 um
from a MIM to other metal3 and 1.2 um from a bottom plate. A metal4 landing beside the supply
slice cap was 0.27 um from the cap's top plate, under the 0.4 um that metal4 wider than 3 um needs.
The feed moved 1 um east, the finger was widened at the arrays and the landing shortened.

Figures on the resistive extraction
-----------------------------------
``make rc-figures`` on the final layout (results/rc_figures.txt, 2026-12-24) gives, resistive
against capacitance-only: least gain 18.47 / 18.97 / 17.57 dB against 19.01 / 19.63 / 18.00 dB at
tt / ss_cold / ff_hot, noise figure 4.34 / 3.66 / 5.04 dB against 4.11 / 3.45 / 4.82 dB, S11
-9.48 dB or less, and a worst VSS rise of 5.5 mV and VDD fall of 9.0 mV inside the core at tt
(6.1 and 11.1 mV at ff_hot). Gain, S11 and the supply drop meet the limits. Three figures miss
and stand in signoff/pending: the noise figure at ff_hot is 0.04 dB over 5 dB, the gain is 0.42
to 0.66 dB under the capacitance-only figure against 0.3 dB, and the noise figure 0.21 to
0.22 dB over it against 0.1 dB. The outputs are 0.80 dB apart at tt and 1.00 dB at ff_hot on
the resistive extraction, against 0.28 and 0.37 dB; the balance rows judge the capacitance-only
extraction.

A noise run of the ff_hot resistive netlist with every contribution written out (ngspice noise with
one point a summary) puts 10.6 % of the output noise in the extracted resistors: M2's gate net 2.7
%, VDD 1.6 %, M3c's gate 1.3 %, VSS 1.2 %, OUTP 0.8 %, M4b's gate 0.6 %. In copies of that netlist
with one net's extracted resistors set to 1 mohm, the noise figure was 4.95 dB (M2's gate), 4.96 dB
(VSS), 5.00 dB (M3c's gate) and 5.07 dB (OUTP), and with every extracted resistor at 1 mohm 4.82 dB,
the capacitance-only figure. The whole gap is extracted resistance; 5 dB needs 0.85 % less output
noise at ff_hot. Split further by place and value: M2's metal gate lines alone give 5.02 dB, while
the 1,267 resistors of 90 ohm or more on M2's gate net, the poly that joins the fingers' gates to
their contacts, give 4.95 dB; the VSS resistors over M2's row, its source contacts and diffusion
among them, give 4.97 dB. Most of the gap therefore sits inside M2's fingers, in gate and source
contact resistance that the transistor model does not hold, and not in the wires that this layout
can widen. Three changes were tried, each measured with ``signoff sim`` of the ac and noise benches
at tt and ff_hot on build/rc/figures_rc.toml:

1. The 20 pF cap of the common-mode loop holds CMG to VDD at rf through a metal3 plate fed by a
   0.5 um metal4 line, about 11 ohm west of the array. The line is now widened west of the caps
   and strapped to the VDD trunk on metal5 with via4 every 8 um. The noise figure went from
   4.339 to 4.336 dB at tt and from 5.04 (read to two decimals) to 5.037 dB at ff_hot; the first
   figures are from an rc-figures run of the layout without the strap that stopped before writing
   its table. Kept.
2. Five via stacks in place of one on each head of the sense resistors, since a single stack put
   about 20 ohm in series with OUTP's unit: 4.346 dB at tt and 5.050 dB at ff_hot, the least gain
   0.10 (tt) to 0.13 dB (ff_hot) lower and the outputs 1.07 dB apart at ff_hot. The wire
   resistance had raised the resistance of the sense network that loads the outputs at rf, and
   the capacitance-only netlist holds no such wire resistance either. Reverted.
3. Metal4 over M2's two 0.5 um gate lines with via3 along them (spans between the drain pillars
   on the lower one): 4.340 dB at tt and 5.043 dB at ff_hot, gain 0.01 dB lower. The metal4 lies
   under the VSS finger on metal5, and the capacitance it adds at M2's gate divides the signal
   from Ccs as much as the resistance it removes cost. Reverted.

Widening M3c's gate line between the hop and its cap ran into the MIM spacing of Cbalp's plate
(1.2 um from a bottom plate) and was not drawn. The gain gap comes mostly from the contact and
diffusion resistance inside the fingers (above), and the noise gap from gate lines whose
capacitance counts as much as their resistance. The noise-figure work, which changes the noise
sources themselves, takes both up on the rails this layout leaves.

Typical noise figure
--------------------
The stretch row asks for 3.5 dB at 900 MHz at tt on the extracted core. The core as the supply
network left it gave 4.11 dB there (F - 1 = 1.58) and 4.82 dB at ff_hot, 0.18 dB under the 5 dB
limit. 3.5 dB needs F - 1 = 1.24, 0.34 less. The shares of F - 1 at tt on the schematic (``make
noise-shares corner=tt``, F - 1 = 1.49) were M3 0.43, M2 0.36, M5 with its degeneration 0.19, M4
0.16, the sense resistors 0.13, the inverter 0.10 and M1 0.07. What holds each of them:

- M3. Its three slices share CMG's gate voltage, so their transconductance per current is fixed
  (7.7 per volt at tt), and their current is M1's, which the match sets: 7.9 mS in all. The
  boosted and supply slices must keep 6.7 mS of it, because OUTP's supply injection has to equal
  M4b's on OUTN (supply_band). Only the plain slice's 1.25 mS, 0.07 of F - 1, is free of that.
- The sink. Its noise current is close to that of its degeneration, so it falls only with a
  larger drop, and the drop sits below the 0.8 V output common mode that the specification sets.
  1.3 times the degeneration (378 ohm) on the schematic gave 0.06 dB less at tt, took M1's drain
  room at ss_cold_lowres to 0.14 V, S11 with the pad 0.53 dB up and the schematic supply_band at
  ss_cold_lowres to -5.7 dB. A resistor in place of M5 gave 0.06 to 0.12 dB less and a better
  S11 on the schematic, but the specification names an nfet current sink, so it was not taken.
- M2 and M4. More of either costs power and input capacitance (design review R25); the S11 row
  with the pad, 0.22 dB inside its limit at ss_cold_lowres on the extraction, leaves almost no
  room for that.
- The inverter. Its noise reaches OUTP in proportion to the boost, which is already near the
  best split between boost and inverter noise; less of it needs more current and more gate
  capacitance on RFIN.
- The sense resistors. They are most of each output's load conductance. Longer ones give more
  gain and less noise, but raise OUTP's time constant more than OUTN's and return more current
  through M1's output conductance to the input.

Three attempts were run. Each was applied to a copy of the tree and measured with ``signoff sim
signoff/cusp.toml noise ac psrr loops --corner tt,ss_cold,ss_hot,ff_cold,ff_hot,ss_cold_lowres
-j 8`` on the extraction (after ``make layout``), or with ``--schematic`` where marked, and S11
and balance at the crossing with ``signoff sim build/crossings/cross.toml ac --corner
ss_hot_lowres --samples 0``. The figures are nf at tt and ff_hot, S11 and S11 with 0.2 pF at
ss_hot, the worst supply_band sample, the worst balance over the corners and the power at tt
(supply current in an operating point of the ac deck on the schematic). Before the attempts:
4.11 / 4.82 dB, -8.82 / -8.24 dB, -11.96 dB, 0.77 dB and 8.1 degrees, 12.28 mW, and at the
crossing S11 with the pad -7.84 dB and balance 0.97 dB.

1. The sink M5 from 300 to 100 um (its replica and fast-charge copies with it). Its drain is on
   RFIN, and at 300 um its junction and overlap took 0.09 pF of the input capacitance (2.15 to
   2.05 pF at 900 MHz at tt on the schematic). Its vdsat rises to 0.10 to 0.16 V and leaves at
   least 80 mV of saturation (ff_hot, ss_cold_lowres). On the extraction: 4.03 / 4.74 dB,
   -9.27 / -8.65 dB, -11.97 dB, 0.83 dB and 8.2 degrees, 12.28 mW; at the crossing S11 with the
   pad -8.29 dB, met, but the outputs 1.03 dB apart at 960 MHz (OUTN above OUTP). Cbaln went
   from 13 to 14 um long (60 fF more on OUTN) to bring that back: 4.04 / 4.75 dB, -9.31 /
   -8.69 dB, -12.21 dB, 0.73 dB and 7.1 degrees, and at the crossing -8.32 dB and 0.89 dB.
   Kept. The sink's share of F - 1 went from 0.19 to 0.17 on the schematic.
2. Sense resistors from 5.77 to 7.21 um (1.25 squares), on attempt 1 before the Cbaln change:
   3.99 / 4.69 dB, -9.18 / -8.57 dB, -12.66 dB, but 0.99 dB (ff_cold, OUTP above OUTN at
   400 MHz) and 9.6 degrees (ss_cold), each at the edge of its 1 dB and 10 degree limits. Each
   retune traded one limit for another: Cbaln at 14.4 um gave 7.9 degrees but 1.03 dB (and failed
   DRC beside the cs load's gate line); moving three fingers a cell of the cs load from M4a to
   M4b gave 0.96 dB but a supply_band of -10.3 dB; Cbalp at 5 um gave 6.3 degrees but 1.08 dB and
   -9.4 dB. Longer rs2 units alone would centre the balance (on the schematic 7.21 and 8.66 um
   gave 0.60 dB), but the five units are one kit array of one length. At 1.15 times with Cbaln
   at 14 um: 4.01 / 4.72 dB, -9.25 / -8.63 dB, -13.10 dB, 0.91 dB and 7.9 degrees, 0.03 dB
   better than attempt 1 for 0.18 dB of balance margin. Not kept.
3. Power into the noise sources, on the schematic of the kept design (4.04 / 4.75 dB extracted
   against 3.89 / 4.59 dB schematic, and -8.69 against -9.90 dB of S11 with the pad at ss_hot;
   the estimates below add those offsets). M2 and M4 1.2 times (M2 360 um, M4a 108 um, M4b
   444 um, Ccs six units): 3.76 / 4.44 dB, S11 -9.89 / -9.21 dB, 13.85 mW, balance 0.91 dB, so
   about 3.91 dB and -8.00 dB on the extraction, S11 with the pad at its limit. The inverter 1.5 times
   (mn 90 um, mp 67.5 um, md 18.2 um in seven fingers, feed 120 um, its bias mirror 105 and
   12 um): 3.85 / 4.57 dB, -10.29 / -9.57 dB, 13.19 mW, so about 4.00 dB and -8.35 dB. Both:
   3.73 / 4.42 dB, -9.56 / -8.92 dB, 14.76 mW, so about 3.88 dB and -7.70 dB. The schematic's
   supply_band (worst at ss_cold_lowres, where the schematic misses; design review R40) was
   -8.40, -9.85 and -8.80 dB against -9.27 dB for the kept design. Not drawn: the best of them
   stays 0.38 dB over the stretch goal and misses S11 with the pad by 0.3 dB.

The stretch goal is out of reach on this architecture. The kept core is 0.54 dB over it (F - 1
of 1.53 against 1.24). The shares that are left are each held by a binding row or a fixed
choice: M3 by the supply match and M1's current, the sink by the 0.8 V common mode and the nfet
sink of the specification, M2, M4 and the inverter by S11 with the pad. The best attempt,
putting 2.5 mW of the 5.7 mW of power room into M2, M4 and the inverter, reaches about 3.88 dB
and gives up the S11 row; the rest of the power room cannot be spent without more input
capacitance. The row stays printed as unmet and stands in signoff/pending. The nf row at ff_hot
went from 0.18 to 0.25 dB of margin on the extraction, and on the resistive extraction (``make
rc-figures``, results/rc_figures.txt) from 5.04 dB, a miss, to 4.96 dB.

Gain step (low-gain mode)
-------------------------
GAIN_LO high closes a differential shunt between the outputs, seven sense-resistor units a side
(56 ohm) with a native 3.3 V nfet between them at the differential virtual ground, opens the
sources of the common-source side's west cells (78 of M2's 120 fingers to VSS, the plain slice and
half of the boosted slice of its load, 110 of 184 fingers, to VDD), switches 0.8 pF onto OUTP
at its ground end, and joins a second diode load to the feedforward inverter's output, which
takes the inverter's gain from about 2.9 to 1.0 to 1.5 (the section on iip3_lo below). Opening
nearly the same share of M2 and of its load keeps OUTN's current balance, so the common-mode loop
does not move, and the source switches sit where the gate drive is the whole supply. This section
records how the topology was chosen, the two candidates, and what each run gave.

Switch drive
~~~~~~~~~~~~
Every node where a low-gain switch could sit is far from ground. In the operating point of the
ac deck on the schematic the outputs' common mode is 0.79 V at tt, 0.80 V at ss_cold, 0.88 to
0.91 V at ss_hot and 0.75 V at ff_hot; M2's gate bias VB2 is 0.80, 0.85, 0.80 and 0.75 V, so a
slice of M2 cannot be switched at a ground-referred gate bias; the pin sits at 0.54, 0.53, 0.60
and 0.51 V. The on-resistance of 100 um of switch at those voltages, gate at the supply (1.8 V
at tt, 1.62 V at ss; the pfet's gate at ground), from single-device operating points in ngspice with the kit's corner
models (10 mV across the switch, scratch decks that are not in the repository):

=============================================  ========  ========  ========
switch, 100 um, where                          tt        ss_cold   ss_hot
=============================================  ========  ========  ========
nfet_01v8_lvt at the common mode               21 ohm    225 ohm   234 ohm
nfet_01v8_lvt, body on its source (deep well)  17 ohm    62 ohm    97 ohm
pfet_01v8_lvt (l = 0.35) at the common mode    219 ohm   589 ohm   202 ohm
nfet_03v3_nvt (l = 0.5) at the common mode     31 ohm    34 ohm    60 ohm
nfet_01v8_lvt at the pin                       11 ohm    16 ohm    29 ohm
nfet_01v8 at ground                            6 ohm     7 ohm     11 ohm
=============================================  ========  ========  ========

The native 3.3 V nfet is the only device that conducts evenly at the common mode, at about five
times the gate area of an lvt switch of equal resistance at tt.

Nodal analysis
~~~~~~~~~~~~~~
OUTP and OUTN were solved as two nodes, each with its load (G1 with C1, G2 with C2) and its
drive current (the common-gate side's and the common-source side's transconductances with their
coupling ratios and high-pass corners), with the model's block figures of ``signoff sim
signoff/cusp.toml model --corner tt,ss_hot`` on the committed schematic. A differential shunt
Gd between the outputs carries no common-mode current and needs no return node, so the common
mode loop and the supply match are left alone. With the halves balanced it loads each output by
2 Gd, and the halves stay balanced only where Gm2 / Gm1 = (G2 + 2 Gd) / (G1 + 2 Gd). The
common-gate side cannot move, since gm1 + gmb1 + gds1 (22.0 mS of its 25.9 mS at tt) sets the
match, so OUTN's transconductance must fall to about half in low gain. The shunt alone leaves
OUTN 11.0 dB above OUTP at tt and 9.5 dB at ss_hot.

The first candidate: the shunt as seven sense-resistor units a side (56 ohm) with a native 3.3 V
switch of 200 um between them, M2 split 32 to 88 fingers with M2b's coupling opened at the pin
and grounded in low gain, and 0.4 pF switched onto OUTP at its ground end, so that both outputs
keep one time constant with the shunt in. At 900 MHz, from the block figures:

========  ======  ===========  ===========  ==========  ==========  ======
corner    mode    gain         OUTP         OUTN        balance     step
========  ======  ===========  ===========  ==========  ==========  ======
tt        high    20.15 dB     -31.6 deg    -31.8 deg   0.60 dB
tt        low     7.94 dB      -13.1 deg    -14.8 deg   1.12 dB     12.2 dB
ss_hot    high    20.29 dB     -38.6 deg    -39.9 deg   0.29 dB
ss_hot    low     8.25 dB      -13.5 deg    -20.7 deg   0.43 dB     12.0 dB
========  ======  ===========  ===========  ==========  ==========  ======

The phases are of OUTP and of minus OUTN against the pin. The other candidates were dropped on
the same analysis: slicing alone (both boosts off and a slice of M2) cannot take more than the
3.9 mS of M3b's boost from the common-gate side, about 1.4 dB; a load on OUTN alone to an AC
ground (about 24 mS beside the shunt) needs 90 pF or more in series for 3 degrees at 400 MHz,
and its switch at the capacitor's ground end leaves the capacitor's plate capacitance on OUTN in
high gain; a ratioed pair to a return node of its own needs 200 pF or more.

First candidate: M2b's coupling switched at the pin
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
- M2b's gate switched from M2's gate (nfet_01v8, 160 um). At VB2 = 0.85 V at ss_cold the switch
  hardly conducts, M2b's gate floated in high gain and the outputs were 9.1 dB apart at ss_cold
  in high gain. The series switch moved to the pin side of M2b's own coupling capacitor (lvt, at
  0.53 to 0.60 V), with a ground switch that holds the capacitor's pin side in low gain.
- M2b's gate held on VB2 by a 10 um switch in low gain. The gate still followed the pin through
  the open switch and M2b's overlap, and the low-gain balance at tt was 0.88 dB and 7.7 degrees;
  40 um gave 0.68 dB. Grounding the coupling capacitor's pin side holds the gate through the
  capacitor itself and gave 0.23 dB and 1.2 degrees.

``signoff sim signoff/cusp.toml ac noise --corner tt,ss_cold,ss_hot,ff_cold,ff_hot,ss_cold_lowres
--schematic --at gain_lo=0,1`` (and ``--at cpad=0.2e-12`` for S11 with the pad), on a working
copy that holds the candidate's netlist (pin switch 120 um, ground switch 40 um), against the
committed schematic in brackets. The candidate is not committed.

==============  ================  ==============  ==================  ================
corner          step at 900 MHz   S11 pad, high   nf high / low       balance, low
==============  ================  ==============  ==================  ================
tt              12.16 dB          -9.25 (-10.09)  4.02 (3.89) / 6.93  0.35 dB, 1.7 deg
ss_cold         11.74 dB          -9.20 (-9.97)   3.37 (3.24) / 5.92  0.42 dB, 2.1 deg
ss_hot          11.54 dB          -9.23 (-9.90)   4.56 (4.33) / 7.69  1.33 dB, 3.4 deg
ff_cold         12.55 dB          -9.60 (-10.59)  3.56 (3.48) / 5.99  1.69 dB, 7.7 deg
ff_hot          12.60 dB          -9.37 (-10.27)  4.71 (4.59) / 8.05  0.34 dB, 3.5 deg
ss_cold_lowres  12.86 dB          -8.94 (-9.80)   3.57 (3.45) / 6.20  0.08 dB, 3.6 deg
==============  ================  ==============  ==================  ================

The step holds at every corner and S11 in low gain is -12.9 dB or better, but the candidate
misses in both modes:

- High gain. The pin switch's two junctions and overlaps and the ground switch's junction put
  about 0.17 pF on the pin (an estimate from their junction areas and overlaps), and S11 with
  the pad rises by 0.67 to 0.99 dB; on the extraction, where it is -8.69 dB at ss_hot now, that
  would miss -8 dB. The noise figure rises 0.08 to 0.23 dB, and the gain at 900 MHz falls 0.45
  to 0.71 dB, which has not been traced to its parts. A narrower pin switch costs less
  capacitance (80 um: 0.31 dB at ss_hot with the pad) for more low-gain noise.
- Low gain. nf_lo is 8.05 dB at ff_hot against 8 dB. M2b keeps its current with its gate held,
  and its uncancelled channel noise is 27 to 31 % of the output noise (noise_shares at tt and
  ff_hot with a wider pin switch). balance_db_lo is 1.69 dB at ff_cold and 1.33 dB at ss_hot
  against 1 dB.

It was not drawn. Every series switch in M2b's gate path puts its junctions on the pin, and a
cascode on M2, which would take M2's Miller capacitance off the pin to pay for them, was not
analysed. A slice of OUTN's load driven from the inverter output in low gain would subtract from
OUTN's transconductance without a switch at the pin, but M4a driven so gives about 14 mS (5.5 mS
times the inverter's gain of 3.1 and a coupling of 0.8, a hand estimate) against the 38 mS needed.

Drawn design: source switches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
The cells that low gain takes away are opened at their sources: an 800 um nfet (10 um fingers)
from M2's west cells to VSS, gate GLOB, and a 900 um pfet from the load's west cells to VDD, gate
GLO, both below the cs load, where the only other wires are the bottom buses. In high gain they
add 0.8 and 3 ohm at tt to the sources, 3 to 5 % of those cells' transconductance. The opened
cells keep their gates, so nothing moves at the pin; in low gain the pin sees less capacitance,
and S11 improves.

What failed on the way:

- The first split, half of M2 and of its load opened, as the first candidate's transconductance
  cut suggested, left OUTN 4.1 dB above OUTP at 400 MHz at tt on the schematic, because opened
  cells also take their output conductance away: OUTN's load fell from 12.3 to about 8 mS, and
  the balance condition moved with it. Solving the two nodes again with the lower load gave 60 %
  of M2 and of its load opened.
- The first capacitance-only extraction of the drawn core gave 13.7 dB of gain and OUTP 8 dB above
  OUTN at tt. ext2spice hands a node's leftover junction area to the first terminal it meets, and
  on an instance merged from 74 fingers the count multiplied it, so that 78.8 um2 and 543 um of
  OUTN junction counted 74 times, several picofarads. In the same extraction it multiplied the
  junctions on TAIL by 6 and on VREP by 4.
  layout/merge_fix.awk now spreads a junction larger than one finger's over the instance's
  fingers (``make layout``).
- On the corrected extraction the high-gain balance was 1.93 dB (ss_hot) and 12.5 degrees: the
  shunt, its switch, the outp cap's switch and their wiring put about 0.14 pF on OUTP and 0.11 pF
  on OUTN (the switched sources couple to OUTN), estimates from the extracted capacitances. Taking out outp's 0.12 pF cap brought it to
  0.88 dB and 8.5 degrees. A larger cap on OUTN could not be drawn: the kit's MIM is at most 30 um
  wide and the cs load's gate feed runs under the cap's lower edge.
- On the resistive extraction (``make rc-figures``) the gain step was 9.51 to 9.90 dB, 1.3 to
  1.6 dB under the capacitance-only step, below 10 dB at every corner run. The shunt is 127 ohm,
  and its 0.5 um metal3 straps and OUTP's 0.5 um metal3 column to it add several ohm in series
  (an estimate from the metals' sheet resistance).
  The straps went to 1.5 um and the column to 1.5 um (OUTN's metal4 drop to 1.0 um): 9.73 to
  10.16 dB, still under 10 dB at tt and ss_cold (open until the larger step of the inverter's
  low-gain diode, below, lifted it over 10 dB); the rest of the gap
  has not been traced. The resistive noise figure at ff_hot is 5.05 dB, over the limit there
  (4.96 dB before the gain step), and the least gain 0.63 to 0.72 dB under the capacitance-only
  figure (0.45 to 0.69 dB before); both stand open in signoff/pending with their causes above
  ("Gate feeds on the resistive extraction"), and the gain step's part in them has not been
  traced.

Figures of ``signoff run signoff/cusp.toml`` on the extracted core of this design, with the
outputs' route to the shunt widened (above), before the inverter's low-gain diode ("iip3_lo"
below), worst over the five corners and ss_cold_lowres (high gain in brackets where a row has
both):

==========================  ========================  =======================================
row                         limit                     low gain (high gain)
==========================  ========================  =======================================
gain_step                   10 to 14 dB               10.50 (ss_hot) to 11.91 dB
s11_lo, s11_pad_lo          -8 dB                     -11.23, -10.41 dB (-9.46, -8.86 dB)
nf_lo                       8 dB                      7.17 dB at ff_hot (4.78 dB)
balance_db_lo               1 dB                      1.58 dB at ss_hot, missed (0.94 dB)
balance_deg_lo              10 degrees                9.62 degrees at ff_hot (8.68 degrees)
psrr_lo, 20 samples         18 dB                     32.6 dB (33.2 dB)
supply_band_lo, 20 samples  -10 dB                    -13.67 dB (-13.99 dB)
cm_pm_lo                    50 degrees                59.1 degrees at ss_cold (66.4 degrees)
compression_lo              1 dB                      0.04 dB (gain rises by up to 0.27 dB)
iip3_lo, tt                 0 dBm                     -3.22 dBm, missed (-3.11 dBm)
step_settle                 0.5 us                    0.083 us at ss_hot
ready_margin_lo             0 us                      0.052 us at ss_hot (0.040 us)
pdn_lo, ff_hot              2 uA                      0.019 uA (0.029 uA)
model_gain_lo               0.5 dB                    0.14 dB at ss_hot
==========================  ========================  =======================================

In high gain the least gain fell from 17.91 to 17.03 dB (ff_hot), the noise figure at ff_hot rose
from 4.75 to 4.78 dB, S11 with the pad improved from -8.69 to -8.86 dB, and the balance went from
0.73 dB and 7.1 degrees to 0.94 dB (ss_hot) and 8.7 degrees (ff_cold). nf_lo reads about
0.1 dB low: the kit's default thermal noise model gives the conducting native switch a negative
noise, and the noise bench on the extraction cannot name the device to change its model (the
model's block bench and noise_shares, on the schematic, use the charge-based model, which reads
near a resistor of its on-resistance; 6.13 against 6.02 dB at tt on the schematic).

Low-gain balance
~~~~~~~~~~~~~~~~
The shunt makes each output the difference of two large terms, so the low-gain balance follows
the ratio of the two sides' transconductances about three to four times more steeply than the
high-gain balance does, where each output's own load tracks its side. The ratio moves over the
corners because M1's current is set through the res_high_po degeneration of the sink and M2's by
its replica alone: from the model's block figures gm1 + gmb1 is 6 % higher at ss_cold_lowres than
at tt and gm2 6 % lower, while at ss_hot both fall, gm1 + gmb1 by 12 %. In high gain G1, mostly
the res_high_po sense unit, follows; the shunt's conductance moves the same way on both outputs
and cannot. Three attempts, each drawn and run with ``signoff sim signoff/cusp.toml ac
--corner tt,ss_cold,ss_hot,ff_cold,ff_hot,ss_cold_lowres --at gain_lo=0,1`` on the extraction
(amplitude error as OUTP over OUTN, 400 MHz / 960 MHz, and the phase):

1. 44 of M2's fingers kept, 0.6 pF on OUTP: +0.27 (ff_hot) to +2.97 dB (ss_cold_lowres) at
   400 MHz, phase -7.3 to +7.3 degrees, step 10.56 to 12.03 dB.
2. 52 kept, 0.6 pF: -2.34 (ff_hot) to +0.48 dB (ss_cold_lowres), phase +3.6 to +17.0 degrees.
   More of M2 centres the amplitude but turns the phase, since M2's and M4b's currents reach OUTN
   with different phases.
3. 48 kept, 0.8 pF: -1.55 (ss_hot, 960 MHz) to +1.26 dB (ss_cold_lowres, 400 MHz), phase -3.9 to
   +9.7 degrees, step 10.52 to 11.92 dB. Kept.

The spread, about 2.8 dB on the extraction and 2.4 dB on the schematic, is wider than the 2 dB
that the row allows, whatever the centre. A narrower spread needs M2's current to follow the
resistor corner as M1's does (the bias), or low-gain loads that track the devices rather than
res_high_po.

4. With the inverter's low-gain diode (the next section), 42 kept, 0.8 pF with a 40 um switch:
   -0.88 (ss_hot, 400 MHz) to +1.77 dB (ss_cold_lowres, 400 MHz), phase -4.1 to +8.6 degrees,
   step 10.97 to 12.39 dB; only ss_cold_lowres is over 1 dB. The spread, 2.65 dB, is the same as
   in attempt 3. Kept, with the diode.

balance_db_lo stands in signoff/pending.

iip3_lo
~~~~~~~
On the committed core of attempt 3 the low-gain IIP3 at tt was -3.22 dBm on the extraction,
against -3.11 dBm in high gain: the shunt lowers the output swing, but the third-order products
come from the input side, which it does not relieve. To find which path makes them, the boost
couplings were moved from their drives to VDD one at a time in working copies of the schematic
(``signoff sim signoff/cusp.toml iip3 --corner tt --at gain_lo=0,1 --schematic``, tones of
-30 dBm; the copies are not committed), low gain:

===================================================  ==========  ==========================
copy                                                 IIP3        product against the core
===================================================  ==========  ==========================
committed schematic                                  -4.02 dBm
M3b's coupling from VDD, not from the inverter       +4.32 dBm   -17.4 dB
M4b's coupling from VDD, not from the pin            -4.90 dBm   +0.2 dB
both                                                 +1.59 dBm   -13.7 dB
===================================================  ==========  ==========================

The boosted common-gate slice M3b makes most of the low-gain product: its gate swings about three
times the pin, since the inverter amplifies the pin by 2.9, so its third-order current is some
nine times that of a device driven by the pin alone. M4b's product partly cancels M2's, so M4b
stays. In high gain the same path sets the IIP3 row, which is met (-3 dBm against -15 dBm).

The fix lowers the inverter's gain in low gain only, with a second diode load beside xmd: a
nfet_01v8_lvt in xmd's finger width, joined to INVO by an lvt switch. The inverter is current fed,
so the two diodes and the nfet share its 0.9 mA by width, and its gain falls to about the ratio of
the input pair's transconductance to the diodes'. Working copies with the diode at INVO and its
switch at its source, and M2's split re-balanced at tt on the schematic (kept fingers in
brackets):

=========================  ====================  ==========
diode                      inverter gain, tt     IIP3, tt
=========================  ====================  ==========
26 um (40)                 1.65                  +0.53 dBm
39 um (40)                 1.42                  +1.81 dBm
52 um (40)                 1.27                  +2.60 dBm
52 um (36)                 1.27                  +3.00 dBm
78 um (36)                 1.09                  +4.02 dBm
=========================  ====================  ==========

What failed on the way, each run on the extraction (``signoff sim signoff/cusp.toml ac noise
--corner tt,ss_cold,ss_hot,ff_cold,ff_hot,ss_cold_lowres --at gain_lo=0,1``, and iip3 at tt):

- The 52 um diode drawn with its switch at its source (20 um, 40 of M2's fingers kept): iip3_lo
  +2.44 dBm, but in high gain the inverter's gain at 900 MHz fell from 2.936 to 2.879 at tt and
  from 2.984 to 2.854 at ss_hot, and the high-gain balance rose to 1.015 dB at ss_hot, over the
  row. The off diode still hung its gate, drain and floating source on INVO. The switch moved to
  the diode's drain, in series between INVO and the diode, so that INVO carries one switch's
  junction: 2.901 at tt and 2.903 at ss_hot, high-gain balance 0.974 dB, iip3_lo +2.50 dBm.
- With the diode in, the low-gain phase reached 10.03 degrees at ss_hot. M2's split, the side of
  OUTP's square low-gain cap (18 to 22 um), the diode's width and the cap's switch were drawn and
  run in working copies (ac at every corner in low gain, and in high gain where the switch
  changed; amplitude error as OUTP over OUTN and phase, worst over 400 and 960 MHz):

  =======================================  ===============  ================  =================
  diode, M2 kept, cap side, cap switch     low-gain dB      low-gain degrees  high-gain dB
  =======================================  ===============  ================  =================
  52 um, 40, 20 um, 20 um                  -0.54 to +2.33   -7.7 to +10.0     -0.97 (ss_hot)
  52 um, 38, 20 um, 20 um                  -0.09 to +3.07   -11.2 to +8.3
  52 um, 42, 20 um, 20 um                  -1.15 to +1.63   -4.3 to +11.7
  52 um, 40, 18 um, 20 um                  -0.05 to +2.69   -5.9 to +10.0
  52 um, 40, 22 um, 20 um                  -1.24 to +1.93   -9.4 to +10.6
  39 um, 40, 18 um, 20 um                  +0.07 to +2.82   -6.7 to +9.4
  39 um, 42, 20 um, 20 um                  -1.04 to +1.76   -5.1 to +11.1
  39 um, 44, 20 um, 20 um                  -1.63 to +1.07   -2.0 to +12.7
  26 um, 44, 20 um, 20 um                  -1.46 to +1.25   -3.2 to +11.8
  26 um, 46, 20 um, 20 um                  -2.01 to +0.61   -0.2 to +13.3
  52 um, 40, 20 um, 40 um                  -0.50 to +2.38   -8.1 to +5.9      -1.11 (ss_hot)
  52 um, 42, 20 um, 40 um                  -1.04 to +1.68   -4.8 to +8.0      -1.12 (ss_hot)
  52 um, 44, 20 um, 40 um                  -1.63 to +0.99   -1.6 to +10.9     -1.13 (ss_hot)
  52 um, 42, 20 um, 30 um                  -1.08 to +1.66   -4.6 to +9.0      -1.05 (ss_hot)
  =======================================  ===============  ================  =================

  M2's split, the cap and the diode traded the phase at ss_hot against the amplitude at
  ss_cold_lowres. The cap's switch moved the phase at ss_hot nearly alone: at 20 um its
  resistance at ss_hot is near 55 ohm (the drive table above) beside the cap's 207 ohm at
  960 MHz; at 40 um the ss_hot phase fell 4 degrees.
- The wider switch's junction, in series with the 0.8 pF, added to OUTP in high gain, and the
  high-gain balance at ss_hot rose to 1.11 dB. OUTN's time-constant cap grew from 14 to 15 um
  (0.90 pF) to match, after its lower neighbour, the cs load's gate-feed line, moved 0.9 um down:
  -0.93 dB with the 40 um switch and -0.86 dB with a 30 um one (low-gain phase +8.6 and +9.6
  degrees at most). The first try, 15.5 um without moving the line, broke the kit's MIM spacing
  rules.

The drawn design: diode 52 um (20 fingers of 2.6 um), series switch 40 um, 42 of M2's fingers
kept, OUTP's cap switch 40 um, OUTN's cap 15 um. The switch's gate comes in at a core pin of its
own, GLOI on the top edge above the inverter, because GLO enters on the bottom edge under the RF
rows; lna.spice joins both core pins to GLO, the buffered GAIN_LO. In low gain the inverter's self-bias
loop gain stays under one at every frequency at the fast corners (-0.55 dB at ff_cold), where it
has no crossing; the loops bench prints its peak and measures a margin only where the loop
reaches one.

Figures of ``signoff run signoff/cusp.toml -j 6`` (2026-12-24, 1102 s for the rows) on the
extracted core of the drawn design, worst over the five corners and ss_cold_lowres (high gain in
brackets where a row has both); the four planted faults were caught:

==========================  ========================  =======================================
row                         limit                     low gain (high gain)
==========================  ========================  =======================================
gain_step                   10 to 14 dB               10.97 (ss_hot) to 12.39 dB
s11_lo, s11_pad_lo          -8 dB                     -11.37, -10.53 dB (-9.50, -8.90 dB)
nf_lo                       8 dB                      7.49 dB at ff_hot (4.79 dB)
balance_db_lo               1 dB                      1.77 dB at ss_cold_lowres, missed (0.93 dB)
balance_deg_lo              10 degrees                8.65 degrees at ff_hot (8.63 degrees)
psrr_lo, 20 samples         18 dB                     31.0 dB (32.7 dB)
supply_band_lo, 20 samples  -10 dB                    -12.22 dB (-13.41 dB)
cm_pm_lo                    50 degrees                57.8 degrees at ss_cold (66.3 degrees)
compression_lo              1 dB                      0.10 dB (gain rises by up to 0.10 dB)
iip3_lo, tt                 0 dBm                     +2.64 dBm (-2.96 dBm)
step_settle                 0.5 us                    0.093 us at ss_hot
ready_margin_lo             0 us                      0.077 us at ss_hot (0.041 us)
pdn_lo, ff_hot              2 uA                      0.018 uA (0.029 uA)
model_gain_lo               0.5 dB                    0.09 dB at ss_hot
==========================  ========================  =======================================

Against the design before the diode, the step grew by 0.4 to 0.6 dB, and nf_lo rose by 0.17 to
0.32 dB with it (the low-gain noise at the devices was not traced). In high gain the least gain
fell from 17.03 to 16.92 dB (ff_hot) and the balance stayed within 0.03 dB of its figures before
(0.93 dB at ss_hot); the step bench's settling grew from 0.083 to 0.093 us at ss_hot. iip3_lo is
met; balance_db_lo stands in signoff/pending.

On the resistive extraction (``make rc-figures``, 2026-12-25) the step is 10.49 / 10.16 /
10.75 dB at tt / ss_cold / ff_hot, 1.07 to 1.24 dB under the capacitance-only step as before, so
the larger step lifts it over 10 dB there. An ac run of the same resistive configuration with
ss_hot, ff_cold and ss_cold_lowres added (a scratch copy of build/rc/figures_rc.toml with those
three corners, ``signoff sim ... ac --corner ss_hot,ss_cold_lowres,ff_cold -j 3``) gave 10.00,
10.98 and 10.76 dB: ss_hot sits at the row's edge. The least gain there is 0.60 to 0.80 dB under
the capacitance-only figure over the three corners of ``make rc-figures`` (0.63 to 0.72 dB
before the diode), and the noise figure 0.27 to 0.29 dB over it (5.07 dB at ff_hot); neither
change has been traced to its devices.
