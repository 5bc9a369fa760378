===================
KISFAD design notes
===================

1. Design failures
==================

Each failure met while designing is kept here with its cause and its fix. The
figures name the run that showed them; scratch decks of single cells are named
by what they simulated.

1.1 Comparators and trim
------------------------

**Threshold depended on the previous decision.** Trim steps of the flash
comparator alternated between 3.8 and 8.2 mV. A NAND SR latch loaded the two
StrongARM outputs unequally, by its own state. Fix: inverter buffers on both
outputs and a NOR latch behind them.

**No decision within phi_f at ss_cold near trim code 0.** The tail was weak and
the body effect of the latch nfets needed a 0.85 V drop on the integration
node, so decisions took 2.2 ns. Fix: a shorter tail (L = 0.5 um) and
nfet_01v8_lvt latch devices, 1.25 ns.

**Standard-Vt input pairs failed at ss_cold on comparator 15.** The fn and tapl
devices sit near vdd/2 - 183 mV, so tail B carried about 0.1 uA and the
comparator decided wrongly even 20 mV past its threshold. Fix: nfet_01v8_lvt
input and aux devices. In sleep they sit in series with a standard-Vt tail that
is off.

**Offset too high.** 2/0.3 um input devices gave 12 to 14 mV sigma at the flash
input. Fix: 3/0.45 um, 10.4 to 11.7 mV.

**Sleep leakage of pfet_01v8.** A 0.15 um pfet_01v8 leaks 36.8 nA/um at ff_hot
(Vgs = 0, Vds = 1.9 V), which would spend the 5 uA budget on a few devices.
Fix: pfet_01v8_hvt pull-ups in the comparator buffers and latches, and 0.18 um
pfets in the clock generator (1.3 nA/um).

**Sign trim step 2.3 times larger at ff_hot than at ss_cold.** The sign
comparator's minimum-length tail acted as a resistor, so its pair current
followed vdd/2 - Vth (158 to 403 uA a side, I/gm from 83 to 166 mV), and the
step reached 15.75 mV at ff_hot (``signoff sim signoff/kisfad.toml trim_sign
--corner ff_hot``). Fix: 6/0.5 um current-limiting tails, 12 um input pairs
to keep the decision within 0.4 ns, and 0.42/0.38 um trim units; 7.80 mV at
ff_hot and 63.8 mV of range at ss_cold in the same bench.

**Apparent memory in the sign trim search was solver error.** At reltol 1e-3
and a 100 ps maximum step, single thresholds moved by up to 4 mV between runs
of the same deck; with reltol 1e-4 (or a 5 ps step) the thresholds agree to
0.2 mV and a fixed-input sweep shows a clean threshold. Fix: reltol 1e-4 in
the sign trim bench. The circuit's own memory after a 100 mV sample is 1 to
2 mV.

**Sign comparator too slow at 3x the flash widths.** It took 1.3 to 2 ns for
1 LSB. Fix: its own strong tail and short input devices, 0.27 ns at ss_cold.

**Current-limiting tails do not saturate.** With the gate on phi at vdd, the
tail would need about 1.1 V across it, while its drain sits at 0.1 to 0.3 V.
The tails act as limiting resistors, so tail B carries about one sixth of the
current of tail A at ss_cold on comparator 15, and the common-mode rejection
of the two-tail comparator is partial (Section 2). Not fixed in this step.

1.2 Folding stage and ladder
----------------------------

**A regular transmission gate cannot sample at ss_cold.** At 1.7 V and -20 C
both regular devices are off near mid-rail (over 9 kohm), and low-Vt devices of
16/32 um still gave 490 ohm. The sampling switch of this cut is therefore a
bootstrapped nfet (W 14 um, 234 fF boost capacitor), which departs from the
transmission gate that the specification's technique names; the departure
stands in signoff/pending.

**A low-Vt transmission gate inflates the folding gain.** A transmission gate
of nfet_01v8_lvt 30/0.15 um and pfet_01v8_lvt 120/0.35 um met the track window
(R_on at most 141 ohm at ss_cold, a full-scale step settled to a quarter LSB in
0.86 ns of a 1.41 ns window), but at turn-off half of its channel charge lands
on Cs. The signal-dependent parts of the nfet and pfet charges add rather than
cancel, so the sampled differential came out 1.23 times the input at tt and
fold.gain_inner read 0.978 (tt), 0.859 (ss_cold) and 0.968 (ff_hot) in
`signoff sim signoff/kisfad.toml fold` on that cell. With ladder taps set for a
gain of 0.8, the outer threshold would move about 86 mV, beyond the trim range.
Half-size dummy switches on the Cs side brought the factor to 1.07 in a single
switch deck; they add about 150 fF to the track lines and were not carried into
this cut.

**Bootstrapped gate stuck at 0.67 V.** In the bootstrapped first cut the
pull-up of the steering node was gated by the switch gate and fought its
pull-down at turn-on. Fixed by gating it from the track phase; the cell was
later replaced by the transmission gate.

**Sign comparator decided negative for every input.** The first sign trim unit
(1 x 0.5 um) made 12 mV steps and left mid-code 33 mV off. Fix: a smaller unit.

**Memory of the previous sample.** After a full-scale sample the gain fell to
0.69 to 0.74: the flash comparators' reset precharge kicks fp and fn (common
mode up to +0.35 V, differential up to 33 mV), and the kick outlasted the
window between flash reset and the end of track. A stronger reset switch was
not enough. Fix: fp and fn stay shorted until the sign comparator has decided,
and each chopper pair turns on only after the short has opened.

**The larger flash lowered the ff_hot gain to 0.723.** Fix: Cs units from
9.5 to 10.5 um and a stronger switch.

1.3 Clock generator and logic
-----------------------------

**Short track and a glitch on phi_s.** With a 0.5 um delay cell and five gates
from clk to phi_s, the track request ended before the non-overlap handshake had
started the track. Fix: L = 0.8 um, one AOI21 stage combining clk, the delay and
awake, and a three-input sign gate.

**Reset latch mapped to a plain latch on a derived gate.** Yosys turned the
clock-gate latch with reset into a latch gated by both clk and rst_n. Fix: no
reset on the latch, which maps to sky130_fd_sc_hd__dlxtn and clears in the first
low phase of clk.

**The clock-gate AND upsizing found nothing.** clk_gated was reached through an
alias wire before clean-up. Fix: upsizing after clean-up, and the synthesis
script stops unless exactly one and2_2 is found.

1.4 Whole circuit
-----------------

**Whole-circuit decks too slow for CI.** One period of the whole converter took
about 48 s of CPU at tt with a 20 ps maximum step, and parsing alone took 187 s:
ngspice's subcircuit and parameter expansion grows faster than linearly with
the instance count (6 s for 500 nfet_01v8, 28 s for 1000, 90 s for 2000). Fix:
a 100 ps maximum step (1.5 s of CPU a nanosecond) and a wake bench that parses
once and changes its sources with alter. The KLU solver later took another
third off: the convert bench ran in 596 s with the same figures
(``signoff sim`` of the convert bench at tt, beside one other simulation).

**Trim banks dominated the whole-circuit run.** Thirty-one unit devices on each
of 32 integration nodes made 992 of the converter's 2500 devices; they took
two thirds of the transient time and three quarters of the parse time. Fix:
one device a bit with m = 2^i. The kit divides each device's threshold draw by
sqrt(l*w*mult), so a bit keeps the mismatch of 2^i separate units. A 20 ns
slice of the convert deck at tt then parsed in 46 s instead of 140 s and ran in
13 s instead of 30 s. Fingers (nf = 2^i) were tried first and failed: the kit
selects its model bin on the total width, and the 16-finger bit drew a bin
with a negative mobility.

**The sampling instant is not the track edge.** The convert bench first
reported 2 LSB of error on the sine: the held value was read 50 ps after the
track edge, while the bootstrapped switch of the first cut was still settling
onto the input for another 200 ps. Near Nyquist the input moves 0.3 mV/ps, so
the ideal quantiser was fed a value about 30 mV off. Fix: the held value is
read 0.25 ns after the track edge, once the switch is open and before the
chopper shares, and the aperture search spans -400 to +400 ps.

1.5 Folding stage layout
------------------------

The folding stage is drawn by the Magic script scripts/fold_stage_layout.tcl
(picture: doc/fold_stage_layout.png, from ``make layout-picture``). The
failures met while drawing it are kept below; the figures are from
``signoff extract signoff/fold.toml fold_stage`` unless a run is named.

**Riser columns beside the blocks loaded the comparator nodes.** The first
drawing gave every net that joins two channels its own metal4 column beyond
the widest block, so each trunk ran out to about 45 um from the axis. The
extracted netlist carried 107 fF on sign_x and 128 fF on dp
(``signoff extract signoff/fold.toml fold_stage``). Fix: each riser stands
near the middle of its own stubs, over the devices where no riser of the
same channels runs, and nets whose spans do not overlap share a track; 38 fF
and 36 fF.

**Mirrored columns shorted tail_a to tail_b (LVS).** A net and its mirror
partner took the same column index, one on each side. In the cross quad of
the first comparator both tails reach both halves, so both rose on both
sides in the same two columns: netgen found 43 nets in the layout against
48, and the phi_s gates short of their devices. Fix: a partner's column is
taken only where it is free on every side the net reaches.

**Vias without their one-sided enclosure (via.5a, met2.5, via2.4a, met1.5,
met1.6, via3.5).** Magic's contacts carry the all-round enclosure only, and
the stubs ended at the via centre. Fix: each via lengthens its metals
upwards and downwards by the one-sided amount, which also gives the lone
metal1 pad on a guard ring its minimum area.

**Stripe via against the bottom gate bar (met1.2).** The lengthened via1 pad
at the foot of a diffusion stripe came 0.12 um from the bar that joins the
bottom gate contacts of a short multi-finger device. Fix: the pad starts at
the stripe's own metal end.

**Short trunks and risers (met3.6, met4.4a).** A trunk with a single stub and
a riser between two tracks one pitch apart were under the minimum area. Fix:
trunks run 0.4 um past their outer vias and risers 0.5 um.

**Wells of neighbouring pfets (nwell.2a) and shared guard rings.** With pfets
1.2 um apart their wells stood 0.84 um apart; with the rings laid on each
other Magic refused contacts that partly overlap between subcells. Fix:
devices of one kind and body sit 0.5 um ring to ring, where their wells
merge and the taps keep their spacing.

**A port with no device (LVS).** The chopper does not use rst, so no stub
reached it and the extraction found no label for the port. Fix: such a port
gets a pad of its own above the block.

**Metal1 along the diffusion stripes.** The generator puts metal1 over every
stripe; beside the integration node's two drain stripes it added about
3 fF to sign_x from the tail stripes. Fix: stripes stay on local
interconnect, with a contact at their foot only.

**Mirrored MIM capacitor with its plates exchanged (LVS).** The mirror of a
row reverses each device's stripe list; for the boost capacitor of the
sampling switch that list is its two plates, so the right-hand switches had
top and bottom exchanged. Fix: a capacitor's plates keep their order in the
mirror, and the mirror swaps body nets too (the boost pfets sit in a well on
the capacitor's top plate).

**Risers across the boost capacitors (LVS).** Risers may cross devices, which
have no metal4, but a MIM's top plate is metal4: the Cs- spine ran over the
boost capacitor of a calibration switch and joined csn to its top plate
(78 nets in the layout against 80). Fix: each MIM in a row is an obstacle
for the risers that cross that row, and the boost capacitors stand next to
the axis, away from the spines.

**Integer finger width (LVS).** The 14 um sampling nfet in 4 fingers came out
12 um wide: Tcl divided 14 by 4 as integers. Fix: the finger width is
computed in floating point.

**MIM plate beside its neighbour (capm.11).** A capacitor's metal3 plate
reaches 1.46 um past its fixed box on one side, so the next capacitor's top
plate stood 0.94 um from it, and the top plate's tab via stood too close to
its own plate. Fix: 1.6 um more space beside a capacitor and the tab via
2 um above the plate.

**Comparator decided one sign for both inputs.** With dp's steering gates
on one half and dn's on the other, the two output nets crossed in the same
channels on neighbouring tracks, and dn ran next to phi_s over its length:
2.41 fF from phi_s to dn against 0.71 fF to dp. The rising strobe lifted dn,
and for both signs of a 1 LSB input dp fell (``signoff sim
signoff/fold.toml sign_decision --corner tt`` read a wrong sign). Fix: each
output's gates stand on the half opposite its drains, as the latch's own
do, so that dp and dn never share a span and a mirror pair takes one track
(and its risers x and -x); 1.12 and 1.14 fF, and the right sign.

**The steering chain switched the chopper after the flash decision.** The
chopper logic is drawn from 0.42 to 3 um devices, sized with no wiring. With
15 to 35 fF of wiring on each net from the comparator outputs to the switch
gates (decided, reset, reset_bar, straight_bar, straight), the straight pair
closed at 3.58 ns, after phi_f at 3.50 ns, and fold.gain_inner read -0.14 at
tt. Fix: the gates that dp and dn drive and the reset gate moved into the
comparator's own row, with the decided pull-ups next to its series pair on
the axis; the switch-gate inverters and the reset inverter into the chopper
row beside the switches they drive; the other steering gates into one row
between. fold.gain_inner then read 0.779 at tt and 0.791 at ff_hot
(``signoff sim signoff/kisfad.toml fold --corner tt``, and ``--corner
ff_hot``, flash with kickback neutralisation).

**Not fixed: the steering chain is too slow at ss_cold.** In the same run at
ss_cold, dp falls 0.40 ns after phi_s, decided rises 0.48 ns later through
its 0.42 um pull-up into 14 fF, and the straight pair closes at 4.14 ns,
after phi_f at 3.73 ns; fold.gain_inner reads 0.005. With the extracted
wiring of every chain net removed from that netlist the gain is 0.77, with
only that of decided removed 0.10, so every stage is short of drive. The
fix is stronger steering gates in the chopper cell (the 0.42 um pull-ups,
the reset gate and the switch-gate inverters first), a change of the
circuit, not of the drawing.

**The MIM units add their own fringe.** Magic extracts 10.4 fF between the
plates of each 10.5 um unit and 1.1 fF from the top plate to the substrate,
beside the device that already carries the kit's perimeter term, so each
side of Cs reads about 46 fF larger than its units.

2. Early measurements
=====================

2.1 Trim range and step
-----------------------

The trim range and step were measured first on the sign comparator and on the
flash comparators at the weakest and strongest corners, referred to the ADC
input, as listed in the following table. The flash figures are the worst of
comparators 1, 8 and 15, each divided by the folding gain of its level from the
fold run of the same corner.

.. list-table::
   :header-rows: 1

   * - Comparator
     - Range at ss_cold
     - Largest step at ff_hot
     - Run
   * - sign
     - 63.8 mV
     - 7.80 mV
     - ``signoff sim signoff/kisfad.toml trim_sign --corner ss_cold``, and
       ``--corner ff_hot``
   * - flash 1, 8 and 15
     - 67.3 mV
     - 8.00 mV
     - ``signoff sim signoff/kisfad.toml trim_flash --corner ss_cold``, and
       ``--corner ff_hot``
   * - all fifteen flash comparators
     - 67.2 mV (comparator 2)
     - 8.00 mV (comparator 15)
     - the same bench searching every comparator, 8 minutes a corner
   * - flash 1 and 15, nominal gain 0.8
     - 72.4 and 77.1 mV
     - 7.62 and 7.77 mV
     - ``scripts/trim_flash.py --gains 0.8,0.8,0.8 --comparators 1,15`` under
       ``signoff sim`` at each corner, before the fold gains were available

The locked rows (60 mV and 8 mV) hold on both comparators, the flash step at
ff_hot with no margin. The block budgets of 70 mV and 7 mV do not both hold:
I/gm of the current-limited pairs still rises about 1.6 times from ss_cold to
ff_hot, close to the ratio of absolute temperatures (1.41) that sets its floor.

2.2 Simulation time
-------------------

The CPU times that set the bench budgets were measured as follows.

.. list-table::
   :header-rows: 1

   * - Item
     - CPU time
     - Run
   * - one flash comparator decision, with its banks, at ss_cold
     - 0.15 s
     - transient of 40 periods of one comparator, divided by 40
   * - one whole-circuit period at ss_cold, awake
     - 4.5 s, after 57 s of parsing
     - convert deck at ss_cold to 40 ns and to 60 ns, the difference divided
       by 4 periods (periods 8 to 11, input near zero)
   * - one whole-circuit period at tt, averaged over the convert bench
     - 8 s
     - ``signoff sim signoff/kisfad.toml convert --corner tt``: 103 periods in
       about 14 minutes, run beside one other simulation

The wall time of each bench at one corner in the CI run on 8 cores, which
replaces the CPU budgets of the plan, is listed in the following table (run 1
of the step, before KLU, with every bench of a corner running at once).

.. list-table::
   :header-rows: 1

   * - Bench
     - Plan
     - Measured, one corner
   * - convert (tt only)
     - 6 min
     - 16 min
   * - wake
     - 3 min
     - 10 to 11 min
   * - trim_sign
     - 2 min
     - 4.5 to 5 min
   * - trim_flash (comparators 1, 8, 15; all fifteen since)
     - 6 min
     - 2 min (8 min for all fifteen)
   * - fold
     - 3 min
     - 0.8 min
   * - sleep
     - 1 min
     - 1 min
   * - offset (one sample)
     - 0.5 min
     - 0.1 min
   * - noise
     - 1 min
     - under 0.1 min

The whole CI run (``bash .ci/run`` in a fresh clone with an empty HOME) took
33.8 minutes: 16 minutes for the spec check and 17 minutes for the planted
fault, which reruns the convert bench. The convert, wake and sleep decks then
moved to the KLU solver, and the next whole CI run took 20.1 minutes: 10.2
minutes for the spec check and 9.2 for the planted fault, with the same
figures. With the flash trim bench searching all fifteen comparators the whole
CI run took 23.0 minutes (12.9 for the spec check, 9.4 for the fault).

2.3 Leakage
-----------

The off-state leakage of single devices at ff_hot (Vgs = 0, Vds = 1.9 V), which
bounds the width that may stand across vdda in sleep, is listed below.

.. list-table::
   :header-rows: 1

   * - Device
     - Leakage per um of width
   * - nfet_01v8, L = 0.15 um
     - 3.2 pA
   * - nfet_01v8_lvt, L = 0.15 um
     - 0.37 nA
   * - pfet_01v8, L = 0.15 um
     - 36.8 nA
   * - pfet_01v8, L = 0.18 um
     - 1.3 nA
   * - pfet_01v8_hvt, L = 0.15 um
     - 6 pA

The 5 uA sleep budget therefore allows only about 130 um of minimum-length
pfet_01v8 across vdda; the comparators use pfet_01v8_hvt pull-ups and the clock
generator 0.18 um pfets. The sleep bench reads 0.68 uA at ff_hot
(``signoff sim signoff/kisfad.toml sleep --corner ff_hot``).
