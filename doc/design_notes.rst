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

**Sign trim reversed at the bit-4 carry.** Code 15 put the sign threshold at
+4.99 mV and code 16 at +5.26 mV at tt, where it should fall by about 6 mV,
and the step reversed at ff_hot too. The true code lines came from the
bench's 100 ohm sources and the complement lines from single inv_1 cells.
The integration node kicks each line through its bank, and a line moves by
its driver's resistance times its bank's capacitance, so the sixteen units of
bit 4 on one weak complement line lost more of their weight than the fifteen
units of bits 0 to 3, spread over four. Fix: the trim bank holds both banks
and, for each bit, two equal kit inverters, one for each line, with an inv_1
ahead of the true line's driver, so that benches and registers drive the
same cells. Every sign step is now of one sign at every corner (Section 2.2).

**Binary-sized code drivers tripled the comparator search.** Drivers of
inv_1, inv_2, inv_4, inv_8 and inv_16 keep the line time constant equal for
every bit, but the kit draws an inverter as one device a finger, so each
comparator carried 134 driver devices against the 10 of the first cut. One
flash search (comparator 1 at ff_hot, a scratch deck of the trim_flash
search) took 127 s instead of 47 s, and a fold deck holding all fifteen
levels ran past 20 minutes. Fix: inv_1 on bits 0 to 2, inv_2 on bit 3 and
inv_4 on bit 4, 46 devices a comparator; the carry 15 to 16 of that search
moved from 5.78 to 5.66 mV at the flash input against a mean step of 5.87 mV,
while inv_1 on every bit dropped it to 3.22 mV. The fold deck holds five
levels and runs on KLU, 4.2 minutes at ff_hot.

**Sign trim steps read to 0.5 mV.** The sign search ended each code with a
0.25 mV step on a 0.25 mV grid, so a step was read to about 0.5 mV: 8.30 mV
at ff_hot with binary-sized drivers, and 7.81 mV in the same circuit with a
0.0625 mV last step (``signoff sim signoff/kisfad.toml trim_sign --corner
ff_hot``). Fix: eight trials a code, from 8 mV down to 0.0625 mV.

**The flash search lost its edges past 1 us.** The times of the search
deck's piecewise-linear sources were written to four significant digits, so
from code 22 on the 100 ps edges of the code lines and of the search step
collapsed to single time points, and ngspice warned of non-increasing times.
Fix: times to 1 ps.

**Sign trim operating point through the transient fallback.** The search
level sat on a capacitor fed by a current source, a node with no DC path, so
the operating point failed and ngspice fell back to a transient one; phi_s is
high at t = 0, and the sign comparator then balanced its outputs near 0.77 V.
Fix: 1 Tohm across the level capacitor (1 s against the 1 ps of a run) and a
nodeset that starts the comparator decided.

**A run folder's .spiceinit hid signoff's.** The flash trim command ran each
deck in its own folder with a .spiceinit of its own, which took the place of
the one that signoff gives, so the decks ran without its compatibility mode.
Fix: no .spiceinit in the run folders.

**Sign comparator too slow at 3x the flash widths.** It took 1.3 to 2 ns for
1 LSB. Fix: its own strong tail and short input devices, 0.27 ns at ss_cold.

**Current-limiting tails do not saturate.** With the gate on phi at vdd, the
tail would need about 1.1 V across it, while its drain sits at 0.1 to 0.3 V.
The tails act as limiting resistors, so tail B carries about one sixth of the
current of tail A at ss_cold on comparator 15, and the common-mode rejection
of the two-tail comparator is partial (Section 2). Not fixed in this step.

**Block benches and the analog core disagreed on the flash thresholds.** The
flash comparators' mid-code thresholds seen through the analog core
(``make thresholds``: folding stage, whole flash and ladder, a tracking search
on the input watching one comparator) sat 15 mV early at comparator 1, 1.4 mV
early at comparator 8 and 16.5 mV late at comparator 15, at the ADC input,
against the block search of trim_flash at tt. The error is linear in the
comparator's index and vanishes in the middle of the flash, which points to
differential kickback: while comparator k is still deciding, the k - 1
comparators below the input and the 15 - k above it regenerate and pull the
floating flash input through the gate-drain capacitance of their input
devices, by about 10 mV at the flash input for an input of 1 LSB (fp - fn
grows from 26 to 36 mV after phi_f rises, in the fold deck at tt). The block
search drives its comparator through 50 ohm and never sees it. The common
mode of the flash input was also off, about +50 mV at tt at the flash
strobe, because the reset kick (up to +0.5 V on the shorted, floating fp and
fn) is shared onto Cs. Fix: each input and aux device gets a MOS capacitor of
half its width from its gate to the opposite integration node (flash_comp,
Kickback neutralisation), so the fall of x and y kicks fp and fn alike. With
W = 1.5 um the linear part is gone (0.4 mV from comparator 1 to 15 per
comparator, against 2.2 mV before); L = 0.15 um costs 2.5 % of inner folding
gain against 4.6 % with L = 0.45 um, and the added junction capacitance on x
and y takes about 13 % off the trim range and step alike. Holding fp and fn
at the ladder midpoint through the reset was tried as well: the common mode
at the strobe fell to about 0, but the kick then moved the ladder midpoint by
up to 85 mV, the sign comparator's threshold went from +6.5 to +12.5 mV, and
with 1.8 pF on the midpoint the outer thresholds moved by up to 48 mV; it was
not kept. Driving the block search at the measured static common mode does
not reproduce the core either (comparator 15 reads 74 mV low at +87 mV),
because the strobe itself moves the floating common mode by about 60 mV.
The thresholds that the model reads are therefore taken through the analog
core, and the block benches give the trim steps.

**The neutralisers cost the flash trim range at ss_cold.** The MOS
capacitors of the kickback neutralisation load x and y, so every trim step
shrank by about 13 %, and the flash range at ss_cold fell to 56.8 mV against
the 60 mV row (CI run of ``bash .ci/run``, trim_flash at ss_cold). Fix: flash
trim units 0.02 um longer (0.175 and 0.180 um); the same bench then reads
61.4 mV at ss_cold (``signoff sim signoff/kisfad.toml trim_flash --corner
ss_cold``), and the largest step at ff_hot goes from 6.21 to 6.89 mV
(the same bench at ff_hot). The range keeps only 1.4 mV of margin; the 70 mV and 7 mV budgets of
the trim still do not hold together.

1.2 Folding stage and ladder
----------------------------

**A regular transmission gate cannot sample at ss_cold.** At 1.7 V and -20 C
both regular devices are off near mid-rail (over 9 kohm), and low-Vt devices of
16/32 um still gave 490 ohm. The first cut therefore sampled through a
bootstrapped nfet (W 14 um, 234 fF boost capacitor), a departure from the
transmission gate that the specification's technique names, until the
low-Vt transmission gate with dummies below replaced it.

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
switch deck; the attempts below carry them into the folding stage.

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

**The bootstrapped switch did not settle within the track window.** The track
bench (a full-scale step through the 50 ohm sources, read as the track lines
start to move) on the bootstrapped cut gave 14 mV at ss_cold, 23 mV at tt and
32 mV at ff_hot against a quarter LSB (7.8 mV). The track window is short:
1.07 ns at ss_cold, 0.82 ns at tt and 0.67 ns at ff_hot between the half-vdd
points of trk. The same residue was the memory in the fold bench's step cases
(gain_inner 0.727 at ff_hot against 0.777 for a steady level, ``signoff sim
signoff/kisfad.toml fold --corner ff_hot`` at reltol 1e-4). The ff_hot window
is shorter than the plan's T_tr of 0.9 to 1.9 ns, so the switch must settle
at ff_hot as well as at ss_cold.

**Transmission gate attempt 1: drivers sized for the old gate.** nfet_01v8_lvt
36/0.15 um and pfet_01v8_lvt 108/0.35 um with half-size dummies on the
clock generator's 8/3 um track drivers: trk fell in 155 ps, trkb rose in
320 ps and 271 ps after it, and the step settled only to 49 mV at ss_cold
(a scratch copy of the track bench read at 90 % of the falling trk). The
drivers had been sized for 60 fF and now drove 0.5 to 0.8 pF. Fix: drivers of 48/18 um, a
stronger select gate and an always-on pass gate in the trk path with the delay
of the trkb pre-inverter, so that trk and trkb cross mid-rail within 26 ps of
each other at every corner.

**Transmission gate attempt 2: pfet wells on the input.** Tying the pfet wells
to the input cut the worst R_on at ss_cold from 270 to 196 ohm (DC sweep,
20/60 um), since the pfet lost its body effect near mid-rail. In the fold
bench the held sample then followed the input: a full-scale input step while
the switch was off moved the held differential by 38 mV through the
drain-to-well junctions, and gain_dc_minus read -0.35 at ff_hot (``signoff sim
signoff/kisfad.toml fold --corner ff_hot``). Fix: the wells stay on vdda.

**Transmission gate attempt 3: the switch's own capacitance slowed the track
at ff_hot.** With 36/108 um, half-size dummies and the 10.5 um Cs units, the
track bench read 12.2 mV at ss_cold and 18.8 mV at ff_hot, and gain_inner fell
to 0.639 at ss_cold on the step case (``signoff sim signoff/kisfad.toml track``
and ``fold``, each at ss_cold and ff_hot). The channel of the gate that is on,
the dummies of the idle calibration gate and the junctions added an estimated
0.6 pF to the 0.79 pF of Cs at ff_hot, so the time constant was about 135 ps against
a 0.69 ns window, and a larger gate was worse there (54/162 um: 23.5 mV at
ff_hot). Fix: Cs units from 10.5 to 8 um, since the dummies and junctions add
to Cs in hold and keep the gain, and a gate of 60/72 um: 4.4 mV at ss_cold and
4.1 mV at ff_hot, gain_inner 0.799, 0.824 and 0.808 at ss_cold, tt and ff_hot.

**The sampled differential was read too early at ss_cold.** The fold bench
first read the sample as trkb passed 90 % of vdd. At ss_cold the nfet dummy
turns on only at the top of that edge (its channel sits near 0.85 V and its
threshold near 0.6 V), so the reading held charge that the dummy takes back
later: half-size dummies seemed to leave 1.070 at ss_cold against 1.016 at
ff_hot, and unequal dummies (three quarters of the nfet, a third of the pfet)
were fitted to that. Fix: the sample is read as phi_s starts to rise, when
every dummy is on and the sign comparator has not yet touched Cs. Equal halves
then leave 1.010 to 1.015 at every corner (60/84 um, 7 um units), against
1.16 to 1.34 without dummies.

**Transmission gate attempt 4: the gain outgrew the ladder taps.** 60/84 um
with the unequal dummies on 8 um units raised gain_outer to 0.875 at tt, while
the ladder taps are set for 0.8, so the upper thresholds came 1.3 LSB early:
convert.code_error_lsb read 2 LSB at tt (``signoff sim signoff/kisfad.toml
convert --corner tt``, 1.609 mW). Fix: half-size dummies and 7 um units,
which give gain_outer 0.838 at tt and 1 LSB there. Larger units would give
gain_inner more margin at ss_cold but raise the gain at tt with it; taps set
for the new, flatter gain would remove that conflict.

**Transmission gate: the cut.** nfet_01v8_lvt 60/0.15 um and pfet_01v8_lvt
84/0.35 um with half-size dummies (30/0.15 and 42/0.35 um), four 7 um Cs units
a side (8 um since the taps were set for a gain of 0.85), and track drivers of
48/18 um. The pfet was raised from 72 to 84 um
because the switch is weakest at ss_cold near 0.97 V. The figures of the cut
are in Section 2.4.

1.3 Clock generator and logic
-----------------------------

**Short track and a glitch on phi_s.** With a 0.5 um delay cell and five gates
from clk to phi_s, the track request ended before the non-overlap handshake had
started the track. Fix: L = 0.8 um (0.9 um since, below), one AOI21 stage
combining clk, the delay and awake, and a three-input sign gate.

**The track window was short at ff with cap high.** At the crossed corner
ff_cold_rc_high (ff, 1.9 V, -20 C, resistors and capacitors high) the track
bench read 8.25 mV against its 7.8 mV row (``signoff sim
signoff/records/characterise.toml track --corner ff_cold_rc_high``): the
window was 0.63 ns there, against 1.1 ns at ss_cold, while the larger Cs
needs as much time as at ss. Widening the series pfets of the non-overlap
gate (4 to 6 and 8 um) started track 40 to 55 ps earlier but also ended it
up to 80 ps later, and the end of track is what the sign decision at ss_cold
cannot give up. Fix: the delay cell's devices 0.9 um long, which moves the
end of track and the flash strobe together, so that the time from the one to
the other is unchanged. The window there is 0.74 ns and the error 3.1 mV;
at the locked corners 0.89 mV (ss_cold) and 1.14 mV (ff_hot), and
sign_decision at ss_cold 0.378 ns as before (``signoff sim
signoff/kisfad.toml track --corner ss_cold,ff_hot``, ``signoff sim
signoff/fold.toml sign_decision --corner ss_cold``).

**Reset latch mapped to a plain latch on a derived gate.** Yosys turned the
clock-gate latch with reset into a latch gated by both clk and rst_n. Fix: no
reset on the latch, which maps to sky130_fd_sc_hd__dlxtn and clears in the first
low phase of clk.

**The clock-gate AND upsizing found nothing.** clk_gated was reached through an
alias wire before clean-up. Fix: upsizing after clean-up, and the synthesis
script stops unless exactly one and2_2 is found.

**The flash was strobed on the wake edge.** phi_f was awake AND the delayed
inverse of the gated clock, so when awake rose while the gated clock was still
held low, phi_f rose at once. The flash decided on shorted inputs against taps
that had drifted in sleep, and the first gated clock fall put that decision on
the output: with the input held at code 23 through four sleeps, the first code
after each wake read 20 (``signoff sim signoff/kisfad.toml wake --corner tt``
on the step-1 circuit, wrong_codes = 4). Fix: the conversion logic gives the
clock generator two enables, track_enable set on the first gated rising edge
and strobe_enable on the first gated falling edge, both cleared at once while
awake is low, so the first period after a wake is a normal one. The same run
on the fixed circuit reads wrong_codes = 0, and wake_cycles moves from 4.4 to
5.4 at tt, since the first code now comes from a real sample.

**First conversion after a wake one code low at ss_cold.** With the phases
fixed, the held-input run still read 22 for 23 once after each of the four
wakes at ss_cold (``signoff sim signoff/kisfad.toml wake --corner ss_cold``,
wrong_codes = 4): the ladder woke on the synchronised enable, and its taps,
drifted to refp in sleep, settle through the whole string (about 30 ns
with res high) while the first samples are converted. Fix: the ladder
switch follows en itself, ahead of the two-stage synchroniser, which gives
the taps two to three more periods. The same run then reads wrong_codes = 0
and wake_cycles = 5.8.

**The held input lay on a threshold.** The first CI run with the fixed circuit
read one wrong code at ss_cold: 23 for 22 once, after the first of the four
wakes. A rerun of the held-input case with the flash nodes saved showed the
StrongARM of comparator 7 at its balance point on every decision (its
integration nodes apart by under 1 mV after 1 ns, and 2 ns to regenerate in
the 2.5 ns strobe), so the decision after that wake fell the other way by
chance. Cause: the bench's non-mid trim pattern gave comparator 7 code 20,
four steps below its threshold, which put its threshold at the held level of
+6.5 LSB. Fix: comparators 6 and 7 take codes 19 and 12, which move both
thresholds away from the held level, and the held-input run became a bench
of its own (wake_held) beside the wake cases. ``signoff sim
signoff/kisfad.toml wake_held --corner ss_cold`` then reads wrong_codes = 0
with the held code 22.

**A wake level on a threshold at ss_cold.** The CI run of commit 9090255
could not read the wake bench at ss_cold: the awake run at +0.5 LSB
alternated between codes 16 and 17, since the pattern's code 17 on
comparator 1 put its threshold at that level with the new flash pairs and the
extracted stage. Fix: comparator 1 takes code 13 and comparator 8, which
bounds the +8.5 LSB level from below, code 19, both away from their levels.
``signoff sim signoff/kisfad.toml wake --corner ss_cold`` then reads 4.4
cycles.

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

**Codes half updated at ss_cold.** Levels that jump between samples were
converted wrongly at ss_cold: the shuffled deck (64 levels a quarter LSB
from a threshold in seeded order, each set 0.1 ns after a clock rise) on the
IP top with the whole logic read up to 3 LSB of error at ss_cold (31 read as
28, 8 as 11, 0 as 2; a scratch copy of the deck on kisfad_ip at commit
9bbf5aa, 27 CPU-minutes), where a held input and the same levels at tt
convert within 1 LSB. In the whole circuit phi_f rises 1.74 ns after the clk
pin falls at ss_cold, and the gated fall that loads the output register
comes 3.50 ns after phi_f. A decision a quarter LSB from its threshold set
the flash latch output q up to 2.57 ns after phi_f; 0.9 ns of that was the
output buffer and the SR latch, 0.42 um hvt devices with two pull-ups in
series driving q into the logic. The whole logic, flattened into one
mapping, then took the encoder through two XNORs and two mux2 levels (2.4 ns
at the flow's slow library), so the gray inputs were still moving at the
edge. The conversion logic mapped alone settled them 0.1 ns before it, which
is why the whole-circuit decks on kisfad_convert saw no error. Fix: the
flash latch's output buffer pull-ups are 1 um and its latch pull-ups 1.5 um,
both pfet_01v8_hvt as before, with 0.65 um pull-downs; the synthesis leaves
out the kit's lpflow cells and the three- and four-input OR and NOR (an
or3_1 took 0.9 ns of the encoder's 2.0 ns at the slow library; 1.36 ns
without them); and one mapping of the whole logic keeps kisfad_convert as a
module of its own, so the decks on the conversion logic simulate the
product's cells. The shuffled bench (``signoff sim signoff/kisfad.toml
shuffled --corner ss_cold,tt,ff_hot``, 15.7 CPU-minutes for the three) then
reads 1 LSB at every corner, q settles within 2.36 ns of phi_f at ss_cold
(1.69 ns at tt, 1.30 ns at ff_hot), and in a scratch copy at ss_cold with
the logic's nodes saved the gray inputs settle within 2.94 ns, 0.56 ns
before the register's edge. sleep_current reads 1.10 uA at ff_hot as before
(``signoff sim signoff/kisfad.toml sleep --corner ff_hot``). Wider stages,
2 um buffers and 3 um latch pull-ups as in the sign comparator, loaded out_x
and out_y and set q later (2.32 ns against 2.27 with the present sizes, in
scratch copies of the deck at ss_cold on the previous logic). The flow's
constraints now state the latch timing of this bench (Section 1.7).

**Standard-Vt output buffers raised the flash offset.** A first cut of the
fix above used pfet_01v8 at L = 0.18 um for the buffer and latch pull-ups,
which set q 0.07 ns sooner at ss_cold. The CI run of commit 86d386c (``bash
.ci/run`` in a fresh clone) then read the 20-sample offset sigma of
comparators 2, 3 and 13 at 15.3, 14.9 and 15.1 mV against their rows of
13.1, 13.7 and 12.3 mV, and the fifteen flash comparators' sigmas pooled
12.1 mV against 10.6 mV with hvt buffers of the same size (``signoff sim
signoff/kisfad.toml offset --corner tt --samples 20``, scratch copies). The
kit draws each device's mismatch in netlist order, so a change of model
also redraws the devices after it, and single comparators can't be compared
between the two; the pooled figure is the evidence. The buffer's size did
not matter (0.42 and 1 um hvt buffers read the same to 0.02 mV). Fix: every
pull-up of the output stage stays pfet_01v8_hvt, which also keeps the draws
of the CI seeds: the same offset run then meets every row, the closest
still the sign comparator (8.53 mV against 9.7 mV) and then flash
comparator 2 (11.56 mV against 13.1 mV).

**Not fixed: the first conversion after a wake, input moved in sleep.** With
every trim at 16 and the input moved during the sleep from the centre of
code 22 to the centre of code 5 (en rising 0.3 ns after a clock rise, the
input through 50 ohm a side), the first conversion after the wake read 4 at
tt, 9 at ss_cold, and 9 then 6 at ss, 1.7 V, 85 C, so the first correct code
came one period after the first conversion (whole-circuit runs at commit
9bbf5aa). The wake row holds, since its bench counts to the first code after
which all are correct and moves the input to +0.5, +8.5 and +14.5 LSB; the
held-input bench holds the input. The Gray code of 9 takes two of its bits
from 22 and the rest from 5, as the half-updated register above would; the
4 at tt is not such a mixture and was not traced. It stands in
signoff/pending with wake_wrong_codes.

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

**The steering chain was too slow at ss_cold.** In the same run at
ss_cold, dp falls 0.40 ns after phi_s, decided rises 0.48 ns later through
its 0.42 um pull-up into 14 fF, and the straight pair closes at 4.14 ns,
after phi_f at 3.73 ns; fold.gain_inner reads 0.005. With the extracted
wiring of every chain net removed from that netlist the gain is 0.77, with
only that of decided removed 0.10, so every stage is short of drive. The
fix is stronger steering gates in the chopper cell, a change of the circuit,
not of the drawing; it is described below, with the converter run on the
extracted stage.

**The MIM units add their own fringe.** Magic extracts 10.4 fF between the
plates of each 10.5 um unit and 1.1 fF from the top plate to the substrate,
beside the device that already carries the kit's perimeter term, so each
side of Cs reads about 46 fF larger than its units.

The figures below come from the converter run on the extracted stage (the
fold_stage [[cell]] of signoff/kisfad.toml with its layout and parasitics =
"c", no estimated wire loads in the stage), each with the command named.
Figures called a scratch copy come from the same run's deck with the named
change, run by hand; they locate a cause and are not results.

**The chopper pair closed after phi_f at ss_cold.** With the steering chain
as drawn (0.42 to 3 um), fold.gain_inner read -0.081 at ss_cold (``signoff
sim signoff/kisfad.toml fold --corner ss_cold``). In the first period dp fell
0.40 ns after phi_s, decided rose 0.48 ns later through its 0.42 um pull-up,
reset fell 0.33 ns and reset_bar rose 0.33 ns after that (a 1 um stack into
22 fF of wiring and the 6 um switch gate; a 2 um pfet into 19 fF of wiring
and 47 fF of pfet gate), and the straight pair closed at 9.26 ns against
phi_f at 8.72 ns. Fix: decided pull-ups of 2 um, reset stack of 4 um, reset
inverter of 3/8 um, switch-gate stacks of 6/4/6 um, switch-gate inverters of
4/6 um. The straight pair then closed 0.43 ns before phi_f at ss_cold and
fold.gain_inner read 0.791 there (same command).

**Larger chain gates slowed the sign decision.** The first sizing also
widened every gate that dp and dn drive (the raw output inverters' pfets to
2.1 um, the held pull-ups of the switch gates to 2 um, the middle stack
device to 6 um), and sign_decision read 0.410 ns at ss_cold against 0.4 ns
(``signoff run signoff/fold.toml``). A scratch copy of that run with only the
dp and dn loads set back read 0.379 ns, so about 10 fF on each output costs
30 ps. Fix: on dp and dn only the decided pull-ups (2 um), the middle stack
device (4 um) and the raw output inverters (1.5/1.5 um) grow; the devices
held during a decision stay at 1 um. sign_decision reads 0.387 ns at
ss_cold, 0.299 ns at tt and 0.269 ns at ff_hot (``signoff run
signoff/fold.toml``).

**Stronger pull-ups on reset_bar slowed the closing edge.** To open the pair
earlier in reset, the second sizing took the reset_bar pull-ups of the switch
gates to 6 um and the decided pull-up of reset to 3 um. reset_bar rises as
the stack's own gate, so the 6 um pfet fought the stack through the whole
edge: fold.gain_inner fell to 0.693 at ss_cold (``signoff sim
signoff/kisfad.toml fold --corner ss_cold``). Fix (the third sizing): the
pull-up that opens the pair after a decision is the dp_bar one (6 um), whose
gate has settled before reset_bar moves; the reset_bar one is 4 um and is
driven from rstb through a 4 um pull-up of reset at the start of track; the
decided pull-up of reset is 1 um again. fold.gain_inner reads 0.788 at
ss_cold, 0.809 at tt and 0.818 at ff_hot (``signoff sim signoff/kisfad.toml
fold --corner`` at each corner).

**Track settling on the extracted stage: the chopper's opening and the
wiring of the Cs nodes.** The track bench read 19.9 mV at ff_hot with the
first sizing, 12.6 mV with the second and 10.7 mV with the third (``signoff
sim signoff/kisfad.toml track --corner ff_hot``, limit 7.8 mV). With the first
sizing the crossed pair opened 0.46 ns into the 0.67 ns track window while
the flash input reset had closed, so Cs+ and Cs- were tied through the pair
and the reset switch in track; with the third it opens 0.19 ns into track.
The pair can open only after dp or dn has risen, 0.30 ns after phi_s falls at
ff_hot through the sign comparator's 1.26 um reset devices, and rstb falls
with trk. Scratch copies of the ff_hot run locate the rest: without the
extracted wiring of the chopper's chain nets 9.3 mV, without that of csp,
csn, the inputs and the track lines 7.7 mV (second sizing); without that of
csp and csn alone 6.5 mV, and with 3 um output reset devices in the sign
comparator 9.7 mV (third sizing). csp and csn each carry 150 fF: 80 fF to
vss (the MIM fringe of 46 fF included), 14 fF each to the input and the
calibration input, 12 fF to vdda, against the 10 fF estimate of the
schematic runs. The same residue shows in the fold bench at ff_hot, where
gain_step_minus reads 1.085 after a full-scale sample. Not fixed: the next
steps are Cs units that give back the fringe (about 46 fF a side), an
earlier opening of the pair, and less wiring on the Cs spines.

**The sign latch settled after it was read.** The trim bench read a range
of 31.9 mV, a largest step of 15.9 mV and a smallest step of -8.07 mV at
ss_cold (``signoff sim signoff/kisfad.toml trim_sign --corner ss_cold``),
the same to a microvolt with the second and the third chopper sizing. From
code 8 on, a code approached from below read about 8 mV above its
neighbours approached from above (codes 9 to 14: 10.4, 18.4, 6.4, 14.4, 2.4,
10.4 mV), and codes 0 to 6 read 15.9 mV apart, the most the search moves in
one code. The search acted on the previous period's decision: in a slow ramp
of the input at code 16 (a scratch copy of the same run), sign_q rose
1.98 ns after dp fell, 4.8 ns after clk, while the bench reads it 3.0 to
3.5 ns after clk; the comparator itself showed no more than the 1 mV
resolution of the ramp between its rising and falling thresholds. The path
is three stages of 0.42 um devices (the hvt output buffer, the latch nfet,
the latch's series hvt pullups) into 11 to 14 fF of wiring on set, clear, qb
and sign_q. The same delay reaches the converter: the convert bench at tt
read sine_error_lsb 5 (``signoff sim signoff/kisfad.toml convert --corner
tt``), with a +64 mV sample after a -246 mV one coded on the negative side.
With the latch and buffers 2 to 3.5 times wider in the scratch copy, sign_q
followed dp by 0.89 ns. Fix: hvt output buffer pfets of 2 um, latch pfets of
3 um and latch nfets of 1.5 um; sign_decision reads 0.391 ns at ss_cold
(``signoff run signoff/fold.toml``), the convert bench reads 1 LSB of code
error and 1.983 mW at tt (``signoff sim signoff/kisfad.toml convert --corner
tt``), and the trim thresholds from code 2 on are monotonic, 1.9 to 2.7 mV
apart (``signoff sim signoff/kisfad.toml trim_sign --corner ss_cold``:
smallest step 1.89 mV, coverage 26.2 mV).

**Not fixed: the sign trim range on the extracted stage.** In the same run
the range reads 36.7 mV at ss_cold against 60 mV, and the largest step
15.9 mV: the search of code 0 still ends at 56.8 mV, 15.9 mV above code 1,
which the search then cannot follow (the bench's first periods on the
extracted stage; not traced yet). The true steps of about 2.4 mV a code at
ss_cold give the 36.7 mV of range, against 63 mV on the schematic: the
24 fF of wiring on sign_x and sign_y dilutes the 0.42/0.38 um units.

**Trim units against the sign decision.** Doubling the unit width (0.42 to
0.9 um at 0.38 um) to restore the range slowed the sign decision to
0.433 ns at ss_cold (``signoff run signoff/fold.toml``), and the trim bench
still read the late latch, with a range of 50.3 mV (``signoff sim
signoff/kisfad.toml trim_sign --corner ss_cold``). The units sit on the
integration nodes, which already carry 24 fF of wiring each, so range and
decision time rise together. The units went back to 0.42 um; a larger range
needs a faster integration (tail current) or less wiring on sign_x and
sign_y.

**The trim search read the sign before the converter does.** After the latch
fix the search of code 0 still ended at 56.8 mV, 15.9 mV above code 1,
which set the largest step at ss_cold. The bench moved its level 3.0 to
3.5 ns after clk on the sign latch's output, which on the extracted stage at
ss_cold settles after 3.5 ns; the converter's sign register reads on phi_f,
about 4.1 ns after clk there. Large first steps of the search therefore
acted on the previous decision and overshot beyond what the halving steps
recover. Fix: the bench moves its level 4.0 to 4.5 ns after clk, and its
code and step schedules and threshold reads 1 ns later. ``signoff sim
signoff/kisfad.toml trim_sign --corner ss_cold`` then reads monotonic steps
of 2.3 to 2.7 mV, a range of 36.5 mV (still short of 60 mV, signoff/pending)
and a coverage of 6.5 mV; ``--corner ff_hot`` reads 61.8 mV and 4.38 mV.

**The delay cell gave track the window the extracted stage needs.** With the
0.9 um delay cell of Section 1.3, the track bench on the extracted stage reads
3.90 mV at ff_hot and 5.29 mV at tt (``signoff sim signoff/kisfad.toml track
--corner ff_hot,tt``), against 10.7 mV at ff_hot with the 0.8 um cell.

**The planted chopper fault gave no value on the extracted stage.** In the
CI run of commit 9090255 the fold bench with tests/faults/chopper_one_sign.patch
applied stopped at its operating point at every corner (singular matrix at
csn, then "timestep too small"): at t = 0 the stage is in its sign phase,
where Cs and the flash input float, and with both chopper pairs on one sign
the solver found no start. Fix: the fold bench sets csp, csn, fp and fn to
vdd/2 as a nodeset. With the fault, fold.gain_inner then reads -0.18 at tt,
-0.073 at ss_cold and -0.070 at ff_hot (the fault's fold runs of ``signoff
run signoff/kisfad.toml --only faults``; that run was stopped during its
clean specification check, which reruns every bench, so the fault's verdict
comes from the next CI run). The clean bench with the nodeset reads 0.745 at
ss_cold and 0.807 at tt, as without it (``signoff sim signoff/kisfad.toml
fold --corner ss_cold,tt``).

**The fold bench's nodeset broke the planted chopper fault.** With the fault
patch applied and the stage drawn again (``make netlist logic layout`` in a
copy of the project with tests/faults/chopper_one_sign.patch), the extracted
stage has no nets csp and csn: the patched layout extracts Cs under
coordinate names. The nodeset above named xfold.csp and xfold.csn, ngspice
stopped with ".nodeset syntax error" before the first step, and the fault
gave no value (``signoff sim signoff/kisfad.toml fold --corner tt`` in that
copy), which counts as no catch. Fix: the nodeset names only fp and fn,
ports of the stage. The faulted copy then finds its operating point by gmin
stepping and reads gain_inner = -0.18 at tt, while the clean bench reads
0.8072 against 0.8073 with the old nodeset.

**The trim rows and their riser loaded the integration nodes.** The two
trim rows had channels of their own, so sign_x ran from the latch row's
channel through a 50 um metal4 riser across the input row and both trim
channels: 23.7 fF of wiring on sign_x, 11.7 fF of it to vss. By Magic's own
layer figures about 5.9 fF of that is the gate poly of the 31 trim fingers,
2.8 fF the riser, 2 to 3 fF each the local interconnect, metal1, metal2 and
metal3. Fix: one trim row under the input devices that shares their
channel (a joined block in the layout script), the nets of the lower row
on the tracks nearest it, bit 0 nearest the axis: 22.8 fF, sign_decision
0.384 ns at ss_cold (``signoff run signoff/fold.toml``). The quick search
read 37.5 mV of range at ss_cold and 62.6 mV at ff_hot with the 0.42/0.38 um
units, against 36.5 and 61.8 mV of the full bench on the old drawing: the
drawing alone does not restore the range.

**Stubs from both rows of a shared channel met on one track (met2.2,
via2.2).** A trim gate stub landed 0.05 um from an input drain stub of the
same net, each with its own via2. Fix: a stub that lands within a via pitch
of a via already on its track joins that via through a metal2 bridge.

**Larger units saturate the range.** With one-unit fingers the quick
search at ss_cold read 38.6, 50.6 and 56.0 mV for units of 0.42, 0.6 and
0.9 um (8 um tails), and 59.0 mV for 1.2 um units with 10 or 12 um tails.
The decision time grows with the units: 0.384 and 0.405 ns for 0.42 and
0.6 um with the 6 um tails. Each unit adds to the capacitance of both sides
as well as to their difference, so the range grows more slowly than the
units while the load grows with them.

**Wider tails buy decision time, not range.** At 0.42 um units the tails of
6 and 8 um read 37.5 and 38.6 mV (quick search, ss_cold); at 1.2 um units
10 and 12 um both read 59.0 mV on the side of code 31. The decision at
ss_cold falls from 0.384 to 0.337 ns (8 um) and 0.321 ns (10 um, 0.6 um
units): the tails limit the integration current, while I/gm of the lvt
input pairs at ss_cold stays near its weak-inversion value.

**The bit-4 carry collapsed with 1.2 um units.** The step from code 15 to
16 read 0.31 mV against about 3.9 mV a code (quick search, ss_cold, 10 and
12 um tails). Each line moves by its driver's resistance times its bank's
capacitance (Section 1.1), and the bits of four units per inv_1 of drive
(2 to 4) lose more weight than bits 0 and 1 as the units grow. Doubling
every driver (a scratch layout; the bank is shared with the flash) at
0.9 um units gave 55.1 mV and a carry of 6.19 mV against 56.0 and 3.44 mV,
and was not kept. Not fixed by itself: the fingers below keep the units
under 1 um.

**Every trim finger put a gate end on the node.** A finger of the MOS
capacitor brings its poly end, its gate contact and its share of the gate
bar to the integration node whatever its width, and 31 one-unit fingers
carried about 5 fF more than the same bank in fingers of four units (bits 0
and 1 one finger each, 9 fingers): 23.4 against 18.2 fF at 1.0 um units with
10 um tails, and the quick search at ss_cold read 57.5 against 67.0 mV.
Fix: four units a finger. The extracted devices are then 3.8 um wide, in
another width bin of the kit than the schematic's one-unit devices.

**The cut.** 0.95/0.38 um units in four-unit fingers and 10 um comparator
tails (6 um before): sign_x and sign_y carry 18.2 and 18.3 fF, and
sign_decision reads 0.336 ns at ss_cold (``signoff run signoff/fold.toml``,
SIGNOFF PASS). The offset bench's sign comparator bank follows the units.
The full bench then reads the figures in the following table, each from
``signoff sim signoff/kisfad.toml trim_sign --corner CORNER`` on the
extracted stage.

.. list-table::
   :header-rows: 1

   * - Corner
     - Range
     - Largest step
     - Smallest step
     - Coverage
   * - ss_cold
     - 65.25 mV
     - 5.31 mV
     - 4.17 mV
     - 36.3 mV
   * - ff_hot
     - 100.63 mV
     - 7.44 mV
     - 5.32 mV
     - 75.2 mV

**Not fixed: the sign steps still alternate at ff_hot.** At ss_cold the
steps from code 2 on lie between 4.17 and 4.69 mV (the first two, 5.31 and
5.18 mV, are the search's first codes, as before); at ff_hot every step
that only bit 0 makes reads 6.8 to 7.44 mV, every carry into bit 1 6.7 to
7.3 mV and every carry into bits 2 to 4 only 5.3 to 5.8 mV (mean 6.5 mV):
bits 0 and 1 weigh about a tenth more than their share, as on the
schematic stage of Section 2.2 (6.1 and 7.6 mV with the old units). The largest step therefore sits 1.15
times above the mean, and the ratio of the largest step at ff_hot to the
range at ss_cold is 0.114: a width that gives 64 mV at ss_cold gives
7.3 mV at ff_hot, so the two targets of this cut (64 mV, 7.3 mV) meet only
at that point, and the block budgets (70 mV, 7 mV) not at all. The cause of
the alternation is not found; it does not show at ss_cold.

**The cut lowered the inner folding gain at ss_cold.** fold.gain_inner
reads 0.724 at ss_cold (``signoff sim signoff/kisfad.toml fold --corner
ss_cold``; gain_dc_minus 0.724, gain_dc_plus 0.894), against 0.750 for the
same drawing with the 0.42 um units and 6 um tails (a scratch layout, the
same bench); 8 um tails with the 0.95 um units read 0.679 and reset
devices of 2.5 um on sign_x and sign_y (against 1.26 um) 0.715, both
scratch layouts. The gain follows neither the decision time (0.336 ns
here, 0.374 ns with 8 um tails, 0.384 ns before) nor the reset of the
integration nodes alone; the cause is not traced. At tt it reads 0.806
(``--corner tt``; 0.807 before). The locked row (0.7) holds, the plan's
0.75 does not at ss_cold (0.745 before this cut). The track bench
reads 6.64 mV at tt against 5.29 mV before (``signoff sim
signoff/kisfad.toml track --corner tt``, limit 7.8 mV), and the convert
bench 1 LSB of code error and 2.084 mW at tt against 1.983 mW (``signoff
sim signoff/kisfad.toml convert --corner tt``).

**Decision noise of the sign comparator.** The noise bench holds flash
comparator 1 only, so the sign comparator was estimated in a scratch copy
of it (the comparator with its bank at mid-code and 23 or 18 fF of wiring
on each node, .noise held in integration up to 1/(2 t_int)): 0.39 and
0.52 mV rms at ss_cold and ff_hot with 6 um tails and 0.42 um units, 0.36
and 0.50 mV with 10 um tails and 0.95 um units.

The planted chopper fault (tests/faults/chopper_one_sign.patch) applies to
the cut unchanged (``git apply --check`` in a scratch copy) and, built with
``make netlist layout`` there, takes fold.gain_inner to -0.180 at tt
(``signoff sim signoff/kisfad.toml fold --corner tt`` in that copy), as
before.

The offset bench at tt with the 10 um tails and 0.95 um units read a sign
comparator sigma of 8.79 mV over its first 17 seeded samples (``signoff
sim signoff/kisfad.toml offset --corner tt --samples 20``, stopped at 17
for time) against the row's 9.6 mV and the 7.63 mV design constant; the
full 20 samples, and the 50 of ``make sigma`` if the constant is to
follow, are still to run.

**The inner folding gain is set by its minus reading.** Of the four inner
readings of the fold bench, dc_minus (-1 LSB after -1 LSB) is the smallest
at ss_cold in both cuts: 0.744 against 0.905 for dc_plus before the cut
(``signoff sim signoff/kisfad.toml fold --corner ss_cold`` at commit
d04be25), 0.724 against 0.894 after it. A gain g and an offset d of the
sample ahead of the fold, g(31.25 + d) and g(31.25 - d) mV, would fit these
pairs with g = 0.81 and d = 3.3 mV after the cut; the readings after a
full-scale sample (0.92 to 0.94) also carry the previous sample. The
chopper's overlap with the next track (below) carries both; the plan's 0.75
at ss_cold stays open work.

**The inner gain reading sat on the strobe edge at 100 ps steps.** The fold
benches read fp - fn as phi_f crosses vdd/2, where the flash strobe moves
both nodes within tens of picoseconds, and their transients ran with the
default maximum step of 100 ps. At ss_cold one fold deck read gain_inner
0.7215 at 100 ps and 0.779 at 10 ps, and with a doubled phi_s pull-down
0.680 at 100 ps, 0.757 at 20 ps and 0.756 at 10 ps (scratch copies of
``signoff sim signoff/kisfad.toml fold --corner ss_cold`` with only the
.tran line changed); the flash trim's fold deck read gain_minus_1
0.847 at 100 ps and 0.904 at 10 ps (scratch copy of the trim_flash_fold
deck at ss_cold), so the flash trim figures at the ADC input were referred
through gains up to 7 % low. A maximum step of 4 ps stopped with "timestep
too small" in the clock generator. Fix: fold, fold_levels and
trim_flash_fold run with a maximum step of 10 ps; each deck ran faster
than before (98 against 115 s for fold at ss_cold, 292 against 397 s for
trim_flash_fold).

**Not fixed: the inner gain reading is bimodal at ss_cold.** With the
10 ps step the fold bench reads 0.725 at ss_cold (``signoff sim
signoff/kisfad.toml fold --corner ss_cold``) where a scratch copy of the
same deck read 0.779, and with a doubled phi_s pull-down two runs that
differed in a .save line alone read 0.681 and 0.756. Of the four
inner readings only dc_minus (-1 LSB after -1 LSB) moves; the waveforms of
a run in the high mode show why it is fragile. In each period the chopper
pair that the previous sign chose stays on into the next track: at ss_cold
the sampling switches open 0.98 ns after clk rises, while the pair's gate
falls only at 1.37 ns, after the sign comparator's slow reset (phi_s falls
at 0.44 ns, dn rises at 0.97 ns) and the rstb path (0.98 ns). For about
0.4 ns the input charges Cs together with the flash input through the old
pair, so each sample carries some of the previous fold and of the old
pair's polarity. The same overlap sets the plus-minus asymmetry of the
inner readings (Section 1.5) and the track error at the crossed corner
ff_cold_rc_high (Section 2.10).

**Attempt: the chopper opened by phi_s.** A third input on the chopper's
reset gate (phi_s, in place of the unused rst port; 4 um pull-up, 6 um
third device of the series stack) opened the pairs as phi_s fell, before
track. The stage passed drc and lvs and sign_decision read 0.335 ns
(``signoff run signoff/fold.toml``), but fold.gain_inner fell to 0.468 at
ss_cold and 0.786 at tt, and track_settling rose to 6.14 mV at tt and
8.10 mV at ff_cold_rc_high (``signoff sim signoff/kisfad.toml fold track
--corner tt,ss_cold,ff_hot`` and the crossed corners through
signoff/records/characterise.toml): the three-device stack closes the
pair later after the decision, and the new gates load phi_s, which starts
track later. Not kept. Next: open the pairs from phi_s through a separate
fast path that does not sit in the closing stack, and drive phi_s harder.

**Attempt: a doubled phi_s pull-down.** The 10 um sign comparator tails
of the trim cut put about 70 fF on phi_s, which falls more slowly and
starts track later. A second 3 um pull-down in the clock generator took
track_settling at ff_cold_rc_high from 10.0 to 7.61 mV and the window from
0.694 to 0.730 ns (``signoff sim signoff/records/characterise.toml track
--corner ff_cold_rc_high``), but fold.gain_inner then read 0.681 at
ss_cold and 0.667 at ss_cold_rc_low (``signoff sim signoff/kisfad.toml fold
--corner ss_cold``, 10 ps step), below the 0.7 row. Not kept. One 6 um
device in place of two 3 um devices is in a kit bin whose parameters fail
at ff_cold_rc_high (u0 negative).

**Attempt: rstb from phi_s's own input.** The chopper's reset gate takes
rstb, which the clock generator made from track_on through four gates, so
the pairs could open only with track. rstb now comes from sign_n through one
3/1.5 um inverter beside the phi_s driver and falls with phi_s (rst is its
complement; the stage leaves it open). At ff_cold_rc_high the crossed pair
then opened 0.03 ns after track started, against 0.4 ns before, and
track_settling read 8.18 mV there against 10.0 (``signoff sim
signoff/records/characterise.toml track --corner ff_cold_rc_high``), but
fold.gain_inner fell to 0.665 at ss_cold (``signoff sim
signoff/kisfad.toml fold --corner ss_cold``). Kept, with the fix below.

**Opening the pairs before track slows track.** A scratch copy of that
track run with two 3 um pull-ups on straight_bar and crossed_bar, gated by
rstb, opened the crossed pair 0.13 ns before track started, and
track_settling rose to 8.86 mV: while the old pair is on, it and the flash
input's reset switch draw Cs towards zero, which helps a full-scale step.
The overlap is not what makes track miss; the late start of the track
window is: at ff_cold_rc_high track started 0.6 ns after clk, 0.26 ns of
it for phi_s to fall into the sign comparator's 70 fF of tails. Not kept.

**What sets the inner gain at ss_cold.** Waveforms of the fold bench at
ss_cold (a scratch copy of ``signoff sim signoff/kisfad.toml fold --corner
ss_cold`` with more nodes saved) show two causes. The decision on a 1 LSB
sample closes the pair 1.1 ns after phi_s rises and only 0.2 ns before
phi_f, so Cs and the flash input were still 2 to 3 mV apart at the
reading. And the next sample's step couples through the open sampling
switches into Cs during the hold: the dc_minus sample, followed by a
full-scale step of the other sign, lost 6.8 mV of its 31.5 mV between
phi_s rising and the pair closing, where a sample followed by a full-scale
step of its own sign gained 4.6 mV (about 1 % of the step). The bench's
order of samples gives the opposite step to dc_minus, which is why that
reading sets the inner gain.

**Fix: later phi_f and earlier track.** The first strobe inverter has 0.4
um channels, which lengthens T_d by about 0.2 ns at ss_cold (1.45 ns
against 1.24, inside the timing plan's 1.5 ns), so the pair closes 0.4 ns
before phi_f there; with 0.6 um channels (T_d about 1.6 ns) the readings
fell by about 1 mV again as the shared charge decays (scratch copies of the
fold run at ss_cold). A second 3 um pull-down of phi_s starts track earlier
(two devices, since one of 6 um falls in the kit bin that fails at
ff_cold_rc_high), and rstb comes from sign_n as above. fold.gain_inner then
read 0.791 at ss_cold (``signoff sim signoff/kisfad.toml fold --corner
ss_cold``) and track_settling 6.38 mV at ss_hot and 6.04 mV at
ff_cold_rc_high (``signoff sim signoff/records/characterise.toml track
--corner ss_hot,ff_cold_rc_high``). The doubled pull-down alone had cost the
inner gain (attempt above); with the later phi_f it no longer does.

**The sign comparator remembered its last decision.** The sign trim search
read different steps at the same carry depending on how it reached it: 10.6
mV from code 7 to 8 in the split search against 7.4 mV in series, both at
ff_hot on the same netlist. In a scratch deck of the trim_sign circuit at
ff_hot, three tracking searches of code 8 in a row read 46.7, 52.0 and 52.6
mV, and with the input held 0.2 mV from the threshold the decisions
alternated every period. The integration nodes x and y were still 40 to
100 mV below vdda when phi_s rose, and 21 mV apart between the two
decisions: the 1.26 um reset pfets charge the trim bank's MOS gates and,
through the input devices, the tails. With the chopper pairs held off the
searches wandered as before, so the memory is the comparator's own. Two
cures stopped the alternation in that deck: 3 um reset pfets on x and y
(three searches of code 8 then read 54.6 to 55.3 mV) and a 2 um pfet from x
to y gated by phi_s. Drawn, the wider reset pfets made the comparator start
each decision from vdda, and sign_decision read 0.381 ns at ss_cold against
0.335 ns before (``signoff run signoff/fold.toml``, limit 0.4 ns); not kept.
Fix: the 2 um equalising pfet, drawn on the axis of the comparator's
regeneration row, with the 1.26 um reset pfets as before; sign_decision
reads 0.355 ns at ss_cold (same command), and the stage's area grows from
25598 to 26229 um2.

**The sign trim after the equaliser.** With the equaliser and 0.95 um
units the sign trim read a range of 69.4 mV at ss_cold and a largest step of
8.20 mV at ff_hot (``signoff sim signoff/kisfad.toml trim_sign --corner
ss_cold`` and ``--corner ff_hot``), the comparator's memory having raised
every step (7.3 to 7.7 mV at ff_hot, against about 7 before). The 8.20 mV
step fell at code 24, the first code that the fourth share tracks after its
wide search on code 23; in a scratch deck of the same circuit at ff_hot code
24 read 57.7 mV tracked after a wide search and 56.2 mV after two codes,
against 49.5 mV for code 23 and 63.4 mV for code 25. The comparator still
keeps about 1.5 mV of memory at ff_hot (repeated searches of one code); a
2 um equaliser leaves x and y a few mV apart at the end of reset. Fix: each
later share is led by the two codes before its own (one wide search, one
tracked), and the unit is 0.90 um: range 67.2 mV at ss_cold, largest step
7.44 mV at ff_hot, 6.7 to 7.0 mV at the share boundaries (same commands).
The plan's budgets of 70 and 7 mV are still not both met.

**The whole converter lost its operating point at tt.** In the CI run of
commit 80fb990 the wake_held bench at tt gave no value within its 30
minutes: source stepping failed and ngspice's transient operating point ran
on, while ss_cold and ff_hot finished in 8 minutes. Scratch copies of that
deck, run to 12 ns, found the operating point by source stepping without
the sign comparator's equaliser, or with the clock generator of commit
1aed562, but not with both changes. Fix: the whole-converter benches (wake,
wake_held, convert) give the floating flash input and the sign comparator's
outputs their values asleep by .nodeset; the 12 ns copy then found the
operating point directly and ran in 37 s.

**Not fixed: the first code after a wake is one high at ff_hot.** In the
CI run of commit e17bc2f (``bash .ci/run`` in a fresh clone) wake_held read
4 wrong codes at ff_hot and 0 at tt and ss_cold; the crossed corners had
read 0 (Section 2.10). After each of the four wakes the first new code is
23 for the held 22, and 22 follows. The code held through sleep is 31, made
by the conversions during sleep entry, as in the CI run of commit 1aed562,
where the first code after each wake was already 22. The first sample after
a wake thus carries some of the full-scale state left before sleep, as the
fold bench's readings after a full-scale sample do (1.13 of the input at
ff_hot). Two scratch copies of that run's deck at ff_hot locate it: with the
first strobe inverter back at 0.18/0.15 um channels (the earlier phi_f) the
four wakes gave 0 wrong codes, and without the sign comparator's equaliser
still 4. The later phi_f is the cause; it stands in signoff/pending, since
the inner gain at ss_cold needs it (above).

**Clock phases.** The fold bench prints the phase delays of its third
period, loaded by the flash: T_tr, from clk rising to the end of track,
reads 2.14 ns at ss_cold, 1.67 ns at tt and 1.38 ns at ff_hot, and T_d,
from clk falling to phi_f, 1.45, 1.16 and 0.99 ns (``signoff sim
signoff/kisfad.toml fold --corner ss_cold`` and ``--corner tt,ff_hot``, after
the later phi_f above). T_d stays within the timing plan's 0.7 to 1.5 ns;
T_tr at ss_cold is 0.24 ns beyond its 1.9 ns, since the 0.9 um delay cell
(Section 1.3) sets both. With these phases fold.gain_inner reads 0.789 at
ss_cold, 0.785 at tt and 0.814 at ff_hot, and track_settling 4.41, 4.83 and
3.19 mV (``signoff sim signoff/kisfad.toml fold track --corner
ss_cold,tt,ff_hot``).

1.6 Calibration logic and model
-------------------------------

**The ladder opened while the flash still strobed.** ladder_on was en AND
rst_n, while the synchronised en stops the clock two edges after en falls, so
the flash strobed twice on a collapsing ladder and the held-input run kept
code 31 through every sleep. Fix: ladder_on = rst_n AND (en OR awake). The
logic bench counts every flash strobe while the ladder is off over its whole
run; with the old expression it counts 23, with the new one none.

**The first code after a wake was stale.** The output register loaded on the
first gated falling edge after a wake, from flash and sign latches that had
not strobed since the sleep. Fix: it loads only when the strobe enable was
already high at the edge before. The logic bench drives the conversion logic
alone with a thermometer code set in sleep and finds the first gated fall
loading it with the old register and loading nothing with the new one.

**The trim registers cost a write multiplexer each.** The first kisfad_cal
gave every register its own choice of four sources (the first code of a
level, the next trial's code, the kept code and the port), 1096 kit cells in
all (``yosys`` with the kit's tt Liberty). Since the search and the port
never write at once, one write port (index, code, enable) now serves both,
and the register of the current level follows the code on trial: 790 cells,
147 of them flip-flops and three latches (817 and 160 since the evaluation
stage of the next note).

**The search missed a period at the slow corner.** The first flow run on
kisfad_logic read a setup slack of -8.22 ns at the slow corner (ss, 1.60 V,
-40 C) and -0.48 ns at the fast one (``signoff sim signoff/kisfad.toml flow
--corner tt``): the decision, taken on the falling edge, fed the count, the
sixth trial's distance comparisons and the write decoder of the trim and miss
registers in half a period, about 10 ns of logic there, and whole-period
paths through the same arithmetic missed by up to 5.4 ns. Fix: the decision
is taken again on the rising edge, the count only adds it, and a trial ends
with one period that evaluates the count into registers (next code, kept
code, miss, end of comparator) and one that acts on them, 82 periods a
trial in place of 80.

**The reset test counted six unknown outputs.** The bench started rst_n at 0,
so no falling edge reached the asynchronous resets, and the calibration
registers stayed unknown until the first edge of a clock gated by unknown
enables. Fix: the bench starts rst_n unknown and asserts it half a
nanosecond later, as at power-up; every output is then known from one
period on.

**Icarus Verilog read no string arrays.** The model's first parameter reader
split each line into an array of strings and compared the key in a case
statement; Icarus 13 compiled both and then failed at run time. Fix: the
reader takes the key into one string, converts each field at once into an
array of reals, and compares the key with if statements; a field that is not
a number stops the load.

**The model took 5.9 s a die for the search.** The folding gain at each
comparator's threshold was interpolated twice per comparator and conversion.
Fix: the gains are computed once after the parameters are read; the search
then takes 2.2 s instead of 5.9 s (one die, search alone, on the synthetic
parameters of tests/cases).

1.7 Logic through the OpenROAD flow
-----------------------------------

The figures of this section come from ``python3 scripts/flow.py`` (through
``signoff sim signoff/kisfad.toml flow --corner tt`` where named), which runs
the stock flow and times the routed database at the slow (ss, 1.60 V, -40 C)
and fast (ff, 1.95 V, -40 C) Liberty corners with a 5 % derate. The first two
items came from the same flow on kisfad_convert alone, before kisfad_logic
existed.

**The clock-gate latch opened late after the clock tree.** The clock tree
builder balanced the ungated sinks (the en synchroniser and the gate's latch)
against the gated registers with four delay buffers, so the latch opened
1.6 ns after its AND saw the clock, and the gate's setup check missed by
0.01 ns at the slow corner. With -delay_buffer_derate 0 the four buffers
stayed. Fix: -no_insertion_delay, which stops the balancing.

**Falling-edge outputs timed to the rising edge.** gray and strobe_enable
leave falling-edge registers. Counted to the next clk rise they had 1.5 ns,
against 2.9 ns of gated clock latency, clock-to-Q and output buffer at the
slow corner (-1.36 ns). Fix: their output delay counts to the next clk fall,
since both hold for a whole period.

**Routing stopped on pins beside a power stripe.** The detailed router kept
10 met3 spacing violations between the pins on the right edge and the via
pads of a met4 VDD stripe that fell on the core edge, 1 um inside the die.
Fix: a core margin of 4 um; the router then ends with none.

**The calibration clock's root over the fanout limit.** Its tree drove 16
leaf buffers from the root buffer, against the SDC's limit of 10. Fix:
buffers at the branch points (a distance of 40 um, 20 um at branches); no
fanout violation remains, for one more buffer level in the tree.

**Design rule markers that only a second check found.** drt::check_drc on
the final database flagged five "NS Metal" markers on li1 at buf_4 outputs,
where the router's last pass had ended with none. The platform's KLayout
deck (``make drc`` of the flow) found no error, and Magic's full check
nothing there (its only findings, licon.8a, lie inside the kit's cells). The
violations figure counts the router's own report.

**OpenSTA stopped in its latch code.** The flow's finish-stage metrics, with
both corners loaded, ended in an assertion in OpenSTA's reconvergence code
for latches (signal 6), on every try with one thread and on one of four with
two. A path search from named registers stops the same way with one corner
loaded; worst slacks and unfiltered path reports do not. Fix:
SKIP_REPORT_METRICS = 1, and the script's sessions query no filtered paths.
In the same sessions the fanout violation count ended in signal 11 unless
report_check_types had run first, which the script now does.

**Hold short after routing.** Hold is repaired on global-route parasitics.
With a 0.1 ns margin the routed database left the decision register
0.019 ns short at the slow corner, therm against the calibration clock's
2.46 ns of latency and the 0.8 ns spread of phi_f (``signoff sim``, first
run on kisfad_logic). Fix: a 0.2 ns margin; hold then read 0.023 ns.

**Slew over the limit after routing.** After the search's evaluation stage
(Section 1.6) six pins read 1.52 ns of slew at the slow corner against the
library's 1.5 ns, repaired on estimated parasitics. Fix: 20 % slew and
capacitance margins in the repair; none remains.

**Not fixed: setup at the slow corner.** With the evaluation stage of
Section 1.6, ``signoff sim`` reads 0 violations, a hold slack of 0.081 ns
(at the fast corner) and a setup slack of -2.32 ns at the slow corner, where
136 endpoints miss, and 0.187 ns at the fast one. The read-back outputs
trim_q and trim_miss miss by up to 2.32 ns: the trim registers' clock
arrives 2.3 ns late through the calibration gate and its tree, and two mux4
levels follow, against the 20 % output delay. The evaluation period misses
by up to 1.90 ns, from ones through the distance comparisons into
kept_miss (about 5.8 ns of logic in a 5 ns period), and the paths into
kept_code, misses, level and the trim registers by 1.1 to 1.7 ns; cal,
cal_sel and ready miss as outputs, and the calibration gate's enable, busy
through an OR4 into a latch clocked ahead of busy's own register, misses its
gating check by 0.34 ns. The flow's repair spends about 480 buffers on these
paths, and the run takes 14.7 minutes (21 CPU-minutes), against 2 to 3 for
kisfad_convert alone.

**Flash latch timing in the constraints.** The constraints took the flash and
sign latches to change at most 1.0 ns after phi_f and phi_f to rise 1.5 ns
after the clk fall, so the flow saw slack on the thermometer-to-gray paths
while the whole circuit at ss_cold loaded half-updated codes (Section 1.4).
Fix: the constraints state the timing of the shuffled bench (``signoff sim
signoff/kisfad.toml shuffled --corner ss_cold,tt,ff_hot``): phi_f 1.16 to
1.74 ns after the clk pin falls, the flash latches changing 0.78 to 2.36 ns
after phi_f, and the sign latch taking the next sample 3.50 to 4.47 ns after
it. ``python3 scripts/flow.py`` (4.5 minutes of wall time, 6.9 CPU-minutes)
then reads 0 violations, a hold slack of 0.163 ns and a setup slack of
-2.27 ns at the slow corner, where 128 endpoints miss: besides the paths
above, the thermometer into gray0 to gray2 by up to 0.45 ns and into the
search's decision register by 0.80 ns, and sign_q into the sign register by
0.10 ns. These figures are optimistic. phi_f is declared on its port from
clk, with the clock gate of the transistor netlist, where the gate drives
clk_gated directly (0.24 ns at ss_cold); in the flow's layout clk_gated
reaches its port 1.91 ns after clk at the slow corner (through the clock
tree and a clkdlybuf4s15 output buffer) and the output register's clock
1.41 ns after it, so phi_f would come about 1.7 ns later against that
register than declared. A generated clock on the clk_gated port gave a
source latency of 6.5 ns through the gate's latch, and was not adopted.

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

2.2 Trim with equal code drivers
--------------------------------

With both code lines of every bit driven by equal kit inverters, the trim was
measured again on every comparator at the three corners, with the searches at
reltol 1e-4 and the sign search read to 0.0625 mV. Each flash figure is
divided by the folding gain at that comparator's own threshold, from a fold
run of the same corner that holds five levels (1, 2, 4, 8 and 15 LSB) for two
periods each and interpolates between them; the range and the smallest step
take the larger gain of the two signs, the largest step the smaller. The
flash units were shortened for the step at ff_hot (comparator 1 from 0.165 to
0.155 um, 2 to 7 from 0.165 to 0.160 um, 12 to 15 from 0.160 to 0.155 um); the
sign unit stayed at 0.42/0.38 um. The figures are listed in the following
table, each from ``signoff sim signoff/kisfad.toml BENCH --corner CORNER``.
Referred as in the first cut, every comparator through the smallest or the
largest gain of three levels, the same flash runs read a largest step of
7.81 mV at ff_hot and a range of 62.8 mV at ss_cold.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Range
     - Largest step
     - Smallest step
   * - trim_sign
     - tt
     - 82.6 mV
     - 5.82 mV
     - 4.94 mV
   * - trim_sign
     - ss_cold
     - 63.0 mV
     - 4.32 mV
     - 3.95 mV
   * - trim_sign
     - ff_hot
     - 102.3 mV
     - 7.64 mV
     - 5.99 mV
   * - trim_flash
     - tt
     - 85.8 mV (comparator 1)
     - 6.26 mV
     - 5.55 mV
   * - trim_flash
     - ss_cold
     - 63.8 mV (comparator 1)
     - 4.97 mV
     - 4.18 mV
   * - trim_flash
     - ff_hot
     - 103.8 mV (comparator 12)
     - 7.46 mV (comparator 10)
     - 6.69 mV

Every step now runs the way of the trim at every corner, and the locked rows
hold with 3.0 to 3.8 mV of range and 0.36 to 0.54 mV of step to spare. The
block budgets of 70 mV and 7 mV still do not both hold, as before: at ff_hot
the flash steps of all fifteen comparators lie between 7.30 and 7.46 mV, and
the sign steps alternate between about 6.1 and 7.6 mV from one code to the
next. The alternation is not the search's resolution, which is 0.0625 mV; its
cause is not found yet, and it sets the sign comparator's largest step.

2.3 Trim coverage
-----------------

The coverage of each comparator is R_dir - \|S\| - 4 sigma at the ADC input
(architecture, Section 5.3), where S is the error of its mid-code threshold
from the ideal and R_dir is the range from code 16 to the end code that
corrects it. Until the offset bench has measured every comparator over 50
samples, benches/offset_sigma.tsv holds 16.3 mV, the outer comparator's sigma
from 20 samples of the first cut, for all sixteen. The worst coverage of each
bench at each corner is listed in the following table, from the same runs as
Section 2.2.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Worst coverage
     - Comparator, S, R_dir
   * - trim_sign
     - tt
     - 19.7 mV
     - sign, -2.6 mV, 87.5 mV
   * - trim_sign
     - ss_cold
     - -0.27 mV
     - sign, -2.1 mV, 67.1 mV
   * - trim_sign
     - ff_hot
     - 39.8 mV
     - sign, -2.7 mV, 107.7 mV
   * - trim_flash
     - tt
     - 3.4 mV
     - 15, -26.8 mV, 95.4 mV
   * - trim_flash
     - ss_cold
     - -31.2 mV
     - 15, -41.7 mV, 75.7 mV
   * - trim_flash
     - ff_hot
     - 34.6 mV
     - 15, -13.9 mV, 113.6 mV

Every flash mid-code threshold sits low, and more so further out: the taps
are set for a folding gain of 0.8, while the held levels see 0.817 to 0.843
at tt and 0.861 to 0.875 at ss_cold, so the coverage falls from comparator 1
to 15. The trim itself now gives 68 to 76 mV towards the correction at
ss_cold; the rest of the budget belongs to the taps and to sigma.

2.4 Simulation time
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
CI run took 23.0 minutes (12.9 for the spec check, 9.4 for the fault). The
fold bench, since lengthened to sixteen periods at reltol 1e-4, takes 2.4
minutes a corner and the track bench 0.2 minutes (``signoff sim``, beside one
other simulation).

At reltol 1e-4 the trim benches take longer, as listed in the following
table for the runs of Section 2.2, made beside other work on the same
machine. The flash trim command runs its fold deck and its fifteen searches
as single-thread decks, each in its own folder; these runs used two at once,
and CI's four leave the fold deck as the longest, about 4 minutes.

.. list-table::
   :header-rows: 1

   * - Item
     - Wall time
     - Run
   * - trim_sign, 260 periods
     - 7.3 min (ss_cold), 7.5 min (ff_hot)
     - ``signoff sim signoff/kisfad.toml trim_sign --corner ss_cold``, and
       ``--corner ff_hot``
   * - trim_flash fold deck, 20 periods, KLU
     - 4.1 min (ss_cold), 4.2 min (ff_hot)
     - ``signoff sim signoff/kisfad.toml trim_flash --corner ss_cold``, and
       ``--corner ff_hot``, two decks at once
   * - one flash comparator search, 293 periods
     - 30 to 40 s (ss_cold), 33 to 50 s (ff_hot)
     - the same runs
   * - trim_flash, fold and fifteen searches, two decks at once
     - 6.2 min (ss_cold), 7.1 min (ff_hot)
     - the same runs

2.5 Leakage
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

2.6 Sampling switch
-------------------

The settling of the cut's sampling switches is listed per corner in the
following table. The track window is the time between the half-vdd points of
trk, the settling error is the largest of the four steps of the track bench
(``signoff sim signoff/kisfad.toml track --corner`` at each corner), R_on is
the worst over 0.6 to 1.1 V in a DC sweep of the cell, and the time constant is
that of the whole Cs node in track at the worst input, from an AC run of the
folding stage, so it counts the channel, dummies and junctions as well as Cs.

.. list-table::
   :header-rows: 1

   * - Corner
     - Track window
     - Settling error
     - Worst R_on
     - Time constant of the node
   * - ss_cold
     - 1.105 ns
     - 1.08 mV
     - 171 ohm at 0.97 V
     - 224 ps at 0.97 V
   * - tt
     - 0.843 ns
     - 2.85 mV
     - 88 ohm at 1.09 V
     - 141 ps at 1.1 V
   * - ff_hot
     - 0.691 ns
     - 2.75 mV
     - 44 ohm at 1.09 V
     - 94 ps at 1.1 V

With Cs alone (468 fF of MIM at ss_cold), (50 ohm + R_on) Cs is 103 ps against
the 250 ps budget. The bootstrapped switch of the first cut gave 14, 23 and 32
mV in the same bench.

The folding gain of the cut is listed below (``signoff sim
signoff/kisfad.toml fold --corner`` at each corner). The sample gain is the
sampled differential over the input as the switches have opened, so its
excess over 1 is the share of the channel charge that the dummies leave. The
two crossed corners (ss at -20 C and 1.7 V with res and cap low, ff at 85 C
and 1.9 V with res and cap high) come from the same bench under a scratch
configuration that adds them.

.. list-table::
   :header-rows: 1

   * - Corner
     - gain_inner
     - gain_middle
     - gain_outer
     - Sample gain
   * - tt
     - 0.817
     - 0.845
     - 0.838
     - 1.010
   * - ss_cold
     - 0.775
     - 0.834
     - 0.847
     - 1.015
   * - ff_hot
     - 0.803
     - 0.845
     - 0.846
     - 1.014
   * - ss, cap low
     - 0.752
     - 0.809
     - 0.825
     - 1.017
   * - ff, cap high
     - 0.817
     - 0.861
     - 0.862
     - 1.014

Over the three corners of the specification the gain spreads by ±2.6 % at
the inner threshold (0.775 to 0.817), ±0.7 % at the middle and ±0.5 % at the
outer, against ±4.9 % at the inner threshold in step 1. The channel charge
adds 1.0 to 1.5 % to every corner, so its share of the spread is 0.5 %. The
inner gain is lowest at ss_cold, where the flash loads the folded output most
near its innermost threshold, and the crossed corner with cap low leaves
only 0.002 above 0.75 there.

The sleep bench reads 0.41 uA at ff_hot (``signoff sim signoff/kisfad.toml
sleep --corner ff_hot``): in sleep the gate is on with no voltage across it
and the dummies have source on drain, so no low-Vt device carries current from
vdda. The convert bench at tt (``signoff sim signoff/kisfad.toml convert
--corner tt``) reads 1 LSB of code error and 1.607 mW, 0.38 mW more than the
1.227 mW of step 1, for the larger gates on the track lines. At ss_cold the
wake bench reads 5.1 cycles (4.8 in step 1), and the sign trim range at the
ADC input falls from 63.8 to 61.4 mV against the 60 mV row, with a largest
step of 4.49 mV (``signoff sim signoff/kisfad.toml wake`` and ``trim_sign``,
each at ss_cold). The sign comparator sits on Cs, so its range reaches the
input divided by the sample gain, which accounts for 0.9 mV of the 2.4 mV; the
rest is not traced yet. The flash trim gains from the flatter folding gain:
its range at ss_cold rises from 67.2 to 69.9 mV and its largest step at ff_hot
falls from 8.00 to 7.75 mV (``signoff sim signoff/kisfad.toml trim_flash``, at
ss_cold and at ff_hot).

2.7 Thresholds through the analog core
--------------------------------------

The mid-code threshold of every comparator at tt, as the block benches find
it and as it is seen through the analog core, is listed in the following
table, as the error from the ideal threshold in mV at the ADC input. The
block figures come from trim_flash (the worse sign of the folding gain at the
comparator's level) and trim_sign; the core figures from ``make thresholds``
(``signoff sim signoff/records/characterise.toml core_thresholds --corner
tt``: folding stage, whole flash and ladder at mid-code, a tracking search on
the input that watches one comparator, the logic left out). The first pair
of columns is the first cut with the step-1 switch and taps at a gain of 0.8,
the second pair the present circuit (transmission gate, 8 um Cs units, taps
at 0.85, kickback neutralisation); its block column is the CI run of
``bash .ci/run``.

.. list-table::
   :header-rows: 1

   * - Comparator
     - Block, first cut
     - Core, first cut
     - Block, now
     - Core, now
   * - sign
     - 5.3
     - 6.5
     - -2.5
     - -2.7
   * - 1
     - -1.3
     - -16.3
     - -1.3
     - -8.1
   * - 2
     - -2.0
     - -15.9
     - -1.6
     - -8.3
   * - 3
     - -2.9
     - -15.4
     - -1.7
     - -8.3
   * - 4
     - -3.8
     - -14.7
     - -2.1
     - -8.3
   * - 5
     - -4.9
     - -13.7
     - -2.0
     - -8.3
   * - 6
     - -6.1
     - -12.7
     - -2.1
     - -8.3
   * - 7
     - -7.4
     - -11.6
     - -2.2
     - -8.3
   * - 8
     - -8.9
     - -10.3
     - -2.3
     - -8.2
   * - 9
     - -9.2
     - -8.8
     - -2.0
     - -8.0
   * - 10
     - -9.3
     - -7.1
     - -1.6
     - -7.7
   * - 11
     - -9.3
     - -5.0
     - -1.3
     - -6.8
   * - 12
     - -9.1
     - -2.6
     - -0.7
     - -5.7
   * - 13
     - -8.8
     - 0.5
     - -0.1
     - -4.0
   * - 14
     - -8.4
     - 4.2
     - 0.6
     - -1.5
   * - 15
     - -7.7
     - 8.8
     - 1.1
     - 2.0

The slope of up to 16 mV across the flash is gone. The core still reads the
comparators 5 to 7 mV lower than the block benches from comparator 1 to 11,
less further out (3.9 mV at 13, +0.9 mV at 15); the sign comparator agrees
within 0.2 mV. The common mode of the flash input at the strobe is +70 to
+78 mV through the core at tt, against vdd/2 in the block searches, and the
outer comparators are the most sensitive to it (common_mode row); the
residue is read as that common mode and is not mended. The model of the next
step therefore takes each comparator's mid-code threshold through the
analog core and only the trim steps from the block benches, and the coverage
rows, which use the block figures, overstate the margin of comparators 1 to
12 by 5 to 7 mV at tt.

2.8 Whole converter at the extreme corners
-------------------------------------------

The convert bench (untrimmed ramp of 64 samples and 30 samples of a
near-Nyquist sine, every comparator at mid-code, the folding stage from its
schematic) was run at the two extreme corners outside CI, at commit 2db2969,
as ``signoff sim signoff/kisfad.toml convert --corner ss_cold`` and ``--corner
ff_hot``; CI holds this bench at tt alone. The results are listed in the
following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest code error
     - Samples in error, of 94
     - Where
     - Power
   * - ss_cold
     - 1 LSB
     - 10
     - codes 0 to 2 read one high, codes 28 to 31 one low: the inner and
       outermost thresholds sit low
     - 1.416 mW
   * - ff_hot
     - 1 LSB
     - 33
     - every other ramp sample from code 2 to 30 reads one code further from
       mid-scale: the thresholds sit a quarter LSB or more low
     - 2.096 mW

No sample is off by more than one code, so the function row of the next
step starts from 1 LSB untrimmed at both corners; with the trim codes of the
search those errors are the ones the calibration removes. That run came
before the later phi_f of Section 1.5, on the schematic stage; the shuffled
bench now holds the whole circuit at every corner on levels that jump
between samples (Section 1.4).

The thresholds seen through the analog core at ss_cold, by the same search as
Section 2.7 (``signoff sim signoff/records/characterise.toml core_thresholds
--corner ss_cold``, at mid-code), are -2.2 mV for the sign comparator, -5.4 to
-0.6 mV for comparators 1 to 3 and +10.1 to +14.1 mV for comparators 4 to 15,
with the flash input common mode at the strobe falling from +63.6 mV
(comparator 1) to +40.6 mV (comparator 15). The step of 11 mV between
comparators 3 and 4 was not traced.

2.9 CI time
-----------

The run of ``bash .ci/run`` in a fresh clone with an empty HOME, on 8 cores,
took about 1 minute for signoff/fold.toml (drc, lvs, pex, its row and the
layout fault) and 52 minutes for the specification check of
signoff/kisfad.toml in the first run of this step, with other simulations on
the machine. The benches had grown: the held-input wake run, the fold bench
at reltol 1e-4, the finer trim_sign search, the offset bench on all sixteen
comparators and the trim bank's code drivers. The held-input run then became
a bench of its own, wake_held, so that it runs beside the wake cases.

The last run of the step (commit 9090255, the machine otherwise idle) took
47.6 minutes of wall time and 320 minutes of CPU: 45 minutes for the
specification check and 56 s for the planted fault, which gave no value
(Section 1.5). The extracted folding stage made every bench through it slower:
the fold bench took 13 minutes at ss_cold beside the other runs (2.5 minutes
on the schematic), and trim_sign did not finish within its 30 minutes at any
corner, so its rows gave no value; the bench now has 60 minutes. CI is thus
well over its 30 minutes; the ways back are a coarser extraction of the stage
(the MIM fringe and the long spines carry most of its nodes) and fewer
periods in the trim searches; neither was tried.

The characterisation of the analog core through the folding stage (``make
thresholds``, sixteen single-thread comparator decks that parse once, four
at once) took about 25 minutes at tt, and 24.9 minutes at ss_cold
(``signoff sim signoff/records/characterise.toml core_thresholds --corner
ss_cold``, at commit 2db2969, beside other simulations with a load average
of about 8), so it stays a recorded run.

**The sign trim search outran CI.** trim_sign searched all 32 codes in one
serial transient of 1306 ns at reltol 1e-4 on the extracted folding stage:
17.8 minutes at ss_cold and 19.4 at ff_hot on a lightly loaded machine
(``signoff sim signoff/kisfad.toml trim_sign --corner ss_cold`` and
``--corner ff_hot`` at commit 446c942), 30 to 45 minutes a corner inside CI,
so that it was the critical path of the run and gave no value within its
30-minute time-out. Fix: scripts/trim_sign.py runs the circuit of
benches/trim_sign.sp as four single-thread decks at once, each searching
eight consecutive codes with its own wide search at the first of them and
the same steps, periods, read window and reltol; the deck moved to KLU. The
same command at ss_cold then took 4.4 minutes of wall time and 16.7 minutes
of CPU against 17.6 serially. Codes 0 to 7, which both runs search from the
same start, came out identical to 1 uV; the other codes moved by up to
0.17 mV (codes 18, 20 and 22), within the 0.2 mV to which runs of the serial
deck agree at reltol 1e-4, against steps of 2.3 to 2.7 mV.

**KLU slowed the common-mode bench.** On the default solver the common_mode
deck took 5.4 s at ss_cold, on KLU 6.8 s, with the same shift of 0.3648 LSB
(``signoff sim signoff/kisfad.toml common_mode --corner ss_cold``, both
solvers). Two flash slices are too small a matrix for KLU's ordering to pay.
Fix: the common_mode bench stays on the default solver; KLU went only where
it measured faster (fold, track, offset, trim_sign).

**The shortened fold bench lost the step after its last sample.** The fold
bench was cut to its eight inner periods (40 ns) so that the planted chopper
fault reruns those alone, and its last reading, fold_step_plus in period 7,
fell from 29.42 to 27.71 mV at ss_cold and from 33.17 to 31.14 mV at ff_hot
(``signoff sim signoff/kisfad.toml fold --corner ss_cold`` and ``--corner
ff_hot``, against the 16-period bench). In the 16-period bench the input
stepped to +8 LSB 3 ns into period 7, before phi_f rose, and that step
couples through the open sampling switches onto Cs; the cut bench held the
input still. Fix: the step to the next sample stays in the fold bench.

**The first fold reading at ff_hot moved with the solver.** On KLU the fold
bench read fold_dc_plus, its first reading (period 1, one period after the
operating point), as 29.94 mV at ff_hot against 30.25 mV on the default
solver, 1 %, while every later reading agreed within 0.03 mV and tt and
ss_cold agreed within 0.01 mV (``signoff sim signoff/kisfad.toml fold
--corner ff_hot``, 80-ns deck, both solvers; the 40-ns bench reads 29.94 mV
too). The row figure gain_inner is the smallest gain, dc_minus there, and
moved from 0.8206 to 0.8213. The likely cause is a flash latch state left by
the operating point, which kicks fp and fn in the first periods. Not fixed:
a lead-in period before the first reading would take it out.

**Bench minutes measured alone timed out in CI.** The minutes of each bench
had been set to about twice its slowest corner measured alone. In the CI
run of commit 1aed562 (``bash .ci/run`` in a fresh clone with an empty
HOME, 34.0 minutes) fold (5 minutes) and trim_sign (10) gave no value at any
corner, and sleep (2) none at tt: CI runs eight benches at once, and
trim_flash and trim_sign start four decks each, so a bench ran several
times slower than alone. The planted chopper fault then could not be
judged, since fold_gain failed without it. Fix: each bench has about three
times its slowest corner measured alone.

With those minutes, the CI run of commit 177d2fa (fresh clone, empty HOME)
took 38.1 minutes of wall time and 241 minutes of CPU, against 47.6 and 320
at commit 9090255, and still 8 over the plan's 30 minutes. Every bench gave
its values, the planted chopper fault was caught on fold_gain, and the run
ended SIGNOFF FAIL on one row: sign_trim_step read 9.19 mV at ff_hot,
between codes 7 and 8, where the second share of the parallel search begins
(signoff/pending). One share searching all 32 codes in series on the
netlist of that run read a largest step of 7.39 mV at ff_hot
(scripts/trim_sign.py with one share), so the miss was taken for a fault of
the split bench, whose share starts with a wide search. A share led by the
previous share's last code then read 8.58 mV at the same carry
(``signoff sim signoff/kisfad.toml trim_sign --corner ff_hot``), and the
cause was found in the comparator, which remembered its last decision
(Section 1.5): the serial and split searches differ by their histories. After
that fix each later share is led by the two codes before it (Section 1.5).
fold_levels is not run in CI, since no row reads it.

The CI run of commit 80fb990 took 71 minutes: wake_held at tt gave no value
within its 30 minutes, since the operating point failed (Section 1.5), and
the run ended SIGNOFF ERROR on that row. With the operating point mended, the
CI run of commit e17bc2f took 43.2 minutes of wall time and 271 minutes of
CPU (``bash .ci/run`` in a fresh clone with an empty HOME), against 38.1 and
241 at commit 177d2fa: the trim shares' lead codes and the later benches
of the whole converter (convert 35 minutes at tt in the run of 80fb990,
against 23 at 1aed562) add to it. The plan's 30 minutes is not met; the CI
time stands in signoff/pending (ci-time).

2.10 Crossed corners
--------------------

The shortest bench of each block was run once, outside CI, at the four
crossings of the specification's ranges that signoff/records/characterise.toml
names: ss_hot (ss, 1.7 V, 85 C, resistors and capacitors high), ff_hot_low (ff,
1.7 V, 85 C, low), ff_cold_rc_high (ff, 1.9 V, -20 C, high) and ss_cold_rc_low
(ss, 1.7 V, -20 C, low). The runs were ``make crossed`` (``signoff sim
signoff/records/characterise.toml BENCHES --corner
ss_hot,ff_hot_low,ff_cold_rc_high,ss_cold_rc_low``) at commit d4216a9
(trim_flash_outer at 38cccf3, which gave it the folding stage), with the
folding stage from its schematic; the flash trim bench searched the
inner, middle and outer comparators (1, 8 and 15). The results are listed in
the following table; a limit in brackets is a budget of the plan, not a row.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_hot
     - ff_hot_low
     - ff_cold_rc_high
     - ss_cold_rc_low
   * - track.settle_mv
     - at most 7.8
     - 5.76
     - 3.03
     - **8.25**, 3.11 after the fix
     - 0.99
   * - fold.gain_inner
     - at least 0.7 (0.75)
     - 0.825
     - 0.812
     - 0.818
     - 0.747
   * - trim_sign.range_mv
     - at least 60
     - 76.1
     - 87.5
     - 90.7
     - 61.2
   * - trim_sign.step_mv
     - at most 8
     - 5.57
     - 6.16
     - 6.69
     - 4.30
   * - trim_sign.min_step_mv
     - above 0
     - 4.73
     - 5.26
     - 5.55
     - 3.93
   * - trim_sign.coverage_mv
     - at least 5
     - 47.8
     - 59.7
     - 62.8
     - 32.6
   * - trim_flash_outer.range_mv
     - at least 60
     - 67.8
     - 84.4
     - 89.1
     - 63.5
   * - trim_flash_outer.step_mv
     - at most 8
     - 5.48
     - 6.12
     - 6.49
     - 5.51
   * - trim_flash_outer.min_step_mv
     - above 0
     - 4.05
     - 5.43
     - 5.79
     - 3.48
   * - trim_flash_outer.coverage_mv
     - at least 5
     - 24.5
     - 34.1
     - 38.3
     - 6.58
   * - sleep.idd_ua
     - at most 5
     - 0.009
     - 0.288
     - 0.003
     - 0.001
   * - noise.noise_mv
     - at most 4
     - 0.71
     - 0.83
     - 0.64
     - 0.51
   * - common_mode.shift_lsb
     - at most 0.5
     - 0.33
     - 0.29
     - 0.24
     - 0.42
   * - wake.wake_cycles
     - at most 10
     - 5.8
     - 5.1
     - 4.8
     - 5.1
   * - wake_held.wrong_codes
     - 0
     - 0
     - 0
     - 0
     - 0

One row failed: track_settling at ff_cold_rc_high, where the fast delay cell
leaves the shortest track window against the largest Cs. It was mended in
the clock generator (Section 1.3), and the track bench at ff_cold_rc_high and
ss_hot then read 3.11 and 2.56 mV (``signoff sim
signoff/records/characterise.toml track --corner ff_cold_rc_high,ss_hot``,
commit 7e1f4e3). The crossing stays covered by the locked corners' rows only
through that record: the locked corners are not changed. The inner folding
gain at ss_cold_rc_low, 0.747, meets its row but not the 0.75 budget of the
plan.

The benches of the blocks changed since were run again at the same four
corners; the results are listed in the following table. The flash rows come
from the new input pairs and trim units (Section 2.11) at commit 691aae4,
with the folding stage from its schematic; fold and track from the extracted
folding stage with the 0.9 um delay cell at commit 49c7235 (``signoff sim
signoff/records/characterise.toml fold track --corner ...``). trim_sign and
the wake benches were not run again at the crossed corners.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_hot
     - ff_hot_low
     - ff_cold_rc_high
     - ss_cold_rc_low
   * - track.settle_mv, extracted
     - at most 7.8
     - 6.83
     - 2.93
     - 7.43
     - 2.34
   * - fold.gain_inner, extracted
     - at least 0.7 (0.75)
     - 0.816
     - 0.788
     - 0.838
     - 0.723
   * - trim_flash_outer.range_mv
     - at least 60
     - 69.9
     - 87.1
     - 92.3
     - 63.7
   * - trim_flash_outer.step_mv
     - at most 8
     - 5.62
     - 6.29
     - 6.63
     - 6.20
   * - trim_flash_outer.min_step_mv
     - above 0
     - 3.92
     - 5.68
     - 6.03
     - 3.26
   * - trim_flash_outer.coverage_mv
     - at least 5
     - 27.3
     - 39.6
     - 46.4
     - 9.56
   * - noise.noise_mv
     - at most 4
     - 0.71
     - 0.83
     - 0.64
     - 0.51
   * - common_mode.shift_lsb
     - at most 0.5
     - 0.31
     - 0.27
     - 0.23
     - 0.36

Every row holds at the crossings, but with little room in two places on the
extracted stage: track settling at ff_cold_rc_high (7.43 mV against 7.8 mV)
and the inner folding gain at ss_cold_rc_low (0.723 against the row's 0.7
and the plan's 0.75). The fold bench there reads 0.883 for a positive and
0.723 for a negative input at the innermost level, and 0.95 after a
full-scale sample: the extracted stage keeps a residue of the previous
sample, the same that track settling measures (Section 1.5).

**The sign trim cut at the crossings.** After the sign trim cut (10 um
sign comparator tails, 0.95 um units) and the 10 ps step of the fold bench,
the two short benches of the folding stage were run again at the crossings
(``signoff sim signoff/records/characterise.toml fold track --corner
CORNER``), as listed in the following table. Two track rows now fail:
the wider tails load phi_s, which starts track later (window 0.694 ns at
ff_cold_rc_high against 0.73 ns before), and the chopper's overlap with
track (Section 1.5) leaves more of the previous sample on Cs. The misses
stand in signoff/pending (chopper-track-overlap). trim_sign, trim_flash_outer,
wake and wake_held were not run at the crossings after the cut.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_hot
     - ff_hot_low
     - ff_cold_rc_high
     - ss_cold_rc_low
   * - track.settle_mv
     - at most 7.8
     - 8.31 (missed)
     - 3.87
     - 10.0 (missed)
     - 2.99
   * - fold.gain_inner, 10 ps step
     - at least 0.7 (0.75)
     - 0.822
     - 0.790
     - 0.835
     - 0.704

**After the clock and comparator changes.** After the later phi_f, the
second phi_s pull-down, rstb from sign_n, the sign comparator's equaliser
and the 0.90 um sign trim units (Section 1.5), with the new sigma
constants, every bench of ``make crossed`` (``signoff sim
signoff/records/characterise.toml BENCHES --corner
ss_hot,ff_hot_low,ff_cold_rc_high,ss_cold_rc_low``) was run again at commit
d7bb787; the results are listed in the following table. trim_flash_outer
gave no value in that run: its fold deck now includes the fold benches'
shared circuit, whose includes name $ROOT, and scripts/trim_flash.py ran
ngspice without that variable. Fixed (the script passes the project root);
its figures come from the same command run again for that bench alone
after the fix (comparators 1, 8 and 15).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_hot
     - ff_hot_low
     - ff_cold_rc_high
     - ss_cold_rc_low
   * - track.settle_mv
     - at most 7.8
     - 6.44
     - 2.57
     - 6.13
     - 1.90
   * - fold.gain_inner
     - at least 0.7 (0.75)
     - 0.785
     - 0.771
     - 0.832
     - 0.755
   * - fold.t_d_ns
     - (0.7 to 1.5)
     - **1.53**
     - 1.20
     - 0.89
     - 1.45
   * - trim_sign.range_mv
     - at least 60
     - 81.0
     - 90.3
     - 97.2
     - 67.2
   * - trim_sign.step_mv
     - at most 8
     - 6.62
     - 6.96
     - 7.60
     - 5.31
   * - trim_sign.min_step_mv
     - above 0
     - 5.31
     - 5.31
     - 5.31
     - 3.94
   * - trim_sign.coverage_mv
     - at least 5
     - 50.1
     - 59.3
     - 65.6
     - 41.7
   * - trim_flash_outer.range_mv
     - at least 60
     - 70.7
     - 85.7
     - 85.4
     - 62.9
   * - trim_flash_outer.step_mv
     - at most 8
     - 5.49
     - 6.22
     - 6.59
     - 5.59
   * - trim_flash_outer.min_step_mv
     - above 0
     - 4.61
     - 5.45
     - 5.47
     - 2.91
   * - trim_flash_outer.coverage_mv
     - at least 5
     - 27.1
     - 42.4
     - 39.9
     - 17.5
   * - sleep.idd_ua
     - at most 5
     - 0.014
     - 0.742
     - 0.006
     - 0.001
   * - noise.noise_mv
     - at most 4
     - 0.71
     - 0.83
     - 0.61
     - 0.51
   * - common_mode.shift_lsb
     - at most 0.5
     - 0.31
     - 0.27
     - 0.23
     - 0.36
   * - wake.wake_cycles
     - at most 10
     - 7.8
     - 4.8
     - 4.4
     - 4.4
   * - wake_held.wrong_codes
     - 0
     - 0
     - 0
     - 0
     - 0

Every row holds at the crossings. Two figures have less room than before:
T_d at ss_hot is 0.03 ns beyond the timing plan's 1.5 ns (the flash
aperture still ends 1.2 ns before the next clk rises), and wake at ss_hot
takes 7.8 cycles against 5.8 at commit d4216a9, in the case that wakes to
the outer level (code 29), where the ladder taps recharge slowest with
resistors and capacitors high; the other two cases there take 4.4 and 5.1
cycles. The wake benches had not been run at the crossings since that
commit, so the change is not assigned to one cause.

2.11 Flash comparator offset
----------------------------

The flash comparators' offset was brought down and their trim set again for
the coverage rows. The scratch decks named below held one flash comparator
with its banks and the offset bench's threshold search, with a small voltage
source in series with the gate of the device under study; they are not kept.

**The flash offset is set by the four input and aux devices.** The 50-sample
constants of the flash comparators read 10.3 to 14.4 mV at the ADC input
(``make sigma``, before this change). The kit draws only a threshold shift
per device, of 5.456 mV um / sqrt(W L) for nfet_01v8_lvt, so a 3/0.45 um input
device carries 4.70 mV. A gate offset of 5 mV moved the threshold at the
flash input by 5.06 mV (in_p) and 4.94 mV (in_n) on comparator 1, and by
6.88 and 3.13 mV on comparator 15 at tt (scratch sensitivity deck): each tail
sees half the input, so the threshold takes the sum of both pairs' offsets,
and sigma at the flash input is twice one device's, 9.4 mV, or 10.0 mV on
comparator 15, whose low pair carries less current. Each latch nfet (1/0.15
um, 14.1 mV) moves the threshold by 0.17 of its offset, 3.3 mV for the two;
the latch pfets moved it by less than the search's resolution. Together
these predict 11.7 mV at the ADC input on comparator 1 and 12.5 mV on 15,
against 10.57 and 12.65 mV measured. The spread of the measured constants
(10.3 to 14.4 mV) is mostly the uncertainty of a 50-sample estimate (about
10 %), and the draws are seeded, so a comparator's constant keeps its luck
from one run to the next while its devices stay the same.

**Longer input pairs on every comparator took the folding gain below 0.75.**
With the input and aux devices at 3/0.7 um (comparators 1 to 11) and 3/0.8
um (12 to 15), fold.gain_inner read 0.725 at ss_cold against 0.765 for the
present 3/0.45 um (``signoff sim signoff/kisfad.toml fold --corner
ss_cold``, each circuit). The input devices' channels form as the flash
strobes, where the gain is read, so their gate area loads fp and fn. An inner
comparator costs most, since both its pairs conduct at the inner level:
comparators 1 to 11 at 0.5 um cost 0.011 of gain_minus_1 in the trim_flash
fold deck at ss_cold, while comparators 12 to 15 at 0.65 um cost 0.003 of
fold.gain_inner. Not kept; the lengths are now set per comparator (below).

**Standard-Vt input pairs do not decide at ss_cold.** nfet_01v8 matches
1.6 times better than nfet_01v8_lvt for the same area (3.356 against 5.456
mV um), but with 3/0.45 um pairs the threshold searches of comparators 1 to
8 ended 48 to 56 mV off at ss_cold and those of 12 and 15 lost their
decisions (scratch threshold deck at ss_cold). Not kept.

**Aux devices larger than the input devices.** An aux pair of the same W/L
and two or four times the area would halve its share of the offset without
loading fp and fn, but comparator 15's threshold moved by 13.3 and 26.9 mV
at tt (4.24/0.64 and 6/0.9 um against 3/0.45 um, scratch threshold deck):
the devices no longer carry equal currents at equal gate voltages. Not kept;
the aux pair stays equal to the input pair.

**A wider tail B buys little.** Doubling tail B of comparator 15 (0.84 um)
brought its two pairs' shares of the offset from 1.37/0.63 to 1.24/0.76 of a
gate offset at tt, which lowers sigma by 3 % (scratch sensitivity deck). Not
kept.

**Precharging the tails does not unload the folding stage.** A small-signal run of one comparator in
reset at ss_cold gave 4.07 fF at fp with 3/0.45 um pairs, 4.82 fF with 3/0.65
um, 3.93 fF with the tail node held at vdd and 3.32 fF with the neutraliser
cut to 0.42 um (scratch AC deck); the reset state is not where the pairs load
the stage, so precharging the tails was not pursued.

**The cut: input pair length per comparator and 2 um latch nfets.** The
input and aux devices are 3/0.45 um on comparators 1 to 7, 3/0.55 um on 8 to
11 and 3/0.65 um on 12 to 15 (spice/flash.spice, a parameter of flash_comp),
and the latch nfets 2/0.15 um on every comparator. The longer pairs raise
I/gm and every trim step with it, so the trim units were set again per
comparator: 0.190 um (1), 0.195 um (2, 3, 6, 7), 0.200 um (4, 5), 0.180 um (8
to 11), 0.170 um (12, 13) and 0.165 um (14, 15). The trim figures of the cut
are listed in the following table, each from ``signoff sim
signoff/kisfad.toml trim_flash --corner CORNER -D flash_jobs=2``; the
coverage at these runs still took the sigma constants of the previous cut.

.. list-table::
   :header-rows: 1

   * - Corner
     - Range
     - Largest step
     - Smallest step
     - gain_minus_1 of the fold deck
   * - tt
     - 82.4 mV
     - 6.29 mV
     - 5.31 mV
     - (coverage 36.1 mV with the new constants)
   * - ss_cold
     - 61.9 mV (comparator 8)
     - 6.10 mV
     - 3.14 mV
     - 0.780
   * - ff_hot
     - 101.3 mV
     - 7.34 mV (comparator 4)
     - 6.56 mV
     - 0.803

Units 0.02 um longer than before on comparators 1 to 7 gave 67 to 69 mV of
range at ss_cold and 7.33 to 7.52 mV steps at ff_hot (the same bench on the
previous trial, pairs of 0.6 and 0.8 um on 8 to 15): between 0.18 and 0.20
um the range grows as L^1.45 and the step as L^1.23, so a longer unit now
improves the ratio of the two, unlike the 0.155 to 0.175 um step of the
previous cut. The 0.005 um grid of the unit moves a range by about 3.6 % and
a step by 3 %, which is coarser than the margins: comparator 8 stays 1.1 mV
short of a 63 mV range and comparator 4 0.04 mV over a 7.3 mV step.

**Offset of the cut.** ``make sigma`` (``signoff sim signoff/kisfad.toml
offset --corner tt --samples 50``) gives the constants of the following
table at the ADC input, against the previous cut's; every offset row of
signoff/kisfad.toml is held to 1.26 times its new constant. The first 20
samples of that run, which are the seeds of the CI row, meet every row;
comparator 9 is the closest, 13.35 mV against 13.4 mV.

.. list-table::
   :header-rows: 1

   * - Comparator
     - Before
     - Now
   * - 1 to 7 (3/0.45 um pairs)
     - 10.29 to 14.36 mV
     - 9.60 to 12.90 mV
   * - 8 to 11 (3/0.55 um)
     - 10.31 to 11.92 mV
     - 8.94 to 11.21 mV
   * - 12 to 15 (3/0.65 um)
     - 11.87 to 13.83 mV
     - 9.94 to 11.63 mV

The seeded draws moved with the netlist, so a comparator's constant changed
even where its devices did not (comparator 7, 3/0.45 um: 10.85 to 12.50 mV).
Comparators 4 (12.90 mV) and 7 (12.50 mV) still read above 12 mV at the ADC
input; at the flash input, the architecture's budget point, they are 11.0 and
10.6 mV. The sensitivity figures predict 11.5 mV at the ADC input for a
3/0.45 um comparator, so the 12 mV budget at the ADC input would need about
1.3 times the gate area on comparators 1 to 7, which the folding gain cannot
give (above).

**Coverage of the cut.** With the new constants, the thresholds of the
ss_cold and ff_hot runs above give a worst coverage of 13.2 mV at ss_cold
(comparator 4: S = 2.2 mV, R_dir = 67.0 mV, sigma 12.90 mV) and 58.0 mV at
ff_hot, computed by scripts/trim_flash.py's own figures from those runs'
thresholds; against 3.8 mV at ss_cold before.

**Other rows with the cut.** fold.gain_inner reads 0.757 at ss_cold (0.765
before; ``signoff sim signoff/kisfad.toml fold --corner ss_cold``), noise
0.68, 0.51 and 0.84 mV at tt, ss_cold and ff_hot (``signoff sim
signoff/kisfad.toml noise --corner`` each), and common_mode_shift 0.365 LSB
at ss_cold (0.42 before; ``signoff sim signoff/kisfad.toml common_mode
--corner ss_cold``), since the longer outer pairs balance their two tails
better. One comparator slice draws 46.4 uW (comparator 1) and 46.8 uW
(comparator 8) from vdda at 200 MS/s and tt, against 55 uW (scratch deck of
one slice, input alternating 2 mV about its threshold).

**Not done.** The kickback neutralisers were not re-checked through the
analog core (``make thresholds`` on one comparator): the input devices keep
their 3 um width, so the gate-drain overlap that the neutralisers cancel is
unchanged, but the longer channels of comparators 8 to 15 were not seen
through the core.

**The flash trim range fell on the extracted stage.** With the folding stage
extracted, the flash trim range read 57.1 mV at ss_cold against 60 mV
(comparator 1; the CI run of commit 9090255), and comparators 2, 3, 8 and 9
stood at 60.2 to 61.0 mV, while the largest step at ff_hot was 7.15 mV
(comparator 13). The units had been set on the schematic stage. Fix: units
0.015 um longer on comparator 1 (0.205 um), 0.005 um longer on 2, 3, 8, 9
and 14 (0.200, 0.200, 0.185, 0.185 and 0.170 um). The following table gives
the figures of ``signoff sim signoff/kisfad.toml trim_flash --corner CORNER
-D flash_jobs=2`` on the extracted stage.

.. list-table::
   :header-rows: 1

   * - Corner
     - Range, worst comparator
     - Largest step, worst comparator
     - Smallest step
     - Coverage
   * - ss_cold
     - 62.36 mV (12); 62.4 to 64.3 mV over all
     - 6.03 mV (4)
     - 2.93 mV
     - 7.15 mV
   * - ff_hot
     - 93.7 mV (1)
     - 7.16 mV (14)
     - 6.10 mV
     - 43.1 mV

The range now has 4 % of margin on its row and the step 10 %; the
architecture's trim budgets (70 mV and 7 mV) are not met together, as
before.

**Offset constants after the retune.** The sigma constants had not been
measured again since the cut above. ``make sigma`` (``signoff sim
signoff/kisfad.toml offset --corner tt --samples 50``) at commit d91fdb4,
after this retune and the sign comparator's equaliser (Section 1.5), gives
the constants of the following table at the ADC input. The seeded draws
move with the netlist, so constants moved where the devices did not. Every
offset row of signoff/kisfad.toml is held to 1.26 times its new constant,
rounded down to 0.1 mV; the first 20 samples of that run, the seeds of the
CI row, read 0.51 to 0.88 of their bounds (the sign comparator 8.53 mV
against 9.7 mV).

.. list-table::
   :header-rows: 1

   * - Comparator
     - Before
     - Now
   * - 0 (sign)
     - 7.63 mV
     - 7.72 mV
   * - 1 to 7
     - 9.60 to 12.90 mV
     - 10.45 to 12.66 mV
   * - 8 to 11
     - 8.94 to 11.21 mV
     - 9.46 to 11.92 mV
   * - 12 to 15
     - 9.94 to 11.63 mV
     - 9.39 to 11.23 mV

With the new constants, the thresholds of the ss_cold and ff_hot runs of the
table above give a worst flash coverage of 11.2 mV at ss_cold (comparator
14) and 45.5 mV at ff_hot, against 6.6 and 43.0 mV with the old constants
(reach less the mid-code error less four sigma, from those runs' printed
figures).

3. Calibration logic and model
==============================

3.1 Calibration search
----------------------

kisfad_cal searches the sign comparator at calibration level 0 and then flash
comparator k at level k. Each trial sets the code on trial into the current
comparator's trim register, waits 16 settling periods, counts the
comparator's ones over 64 conversions, evaluates the count into registers in
one period and acts on them in the next, so a trial takes 82 periods and a
whole search at most 16 x 6 x 82 periods (39.4 us). Trials 0 to 4 set bits 4
to 0 of the code, keeping a bit while the count stays below 32. The sixth
trial runs for codes up to 30 and measures whichever of c and c + 1 the bit-0
trial did not; the code whose count lies nearer 32 is kept, and a tie keeps
c. A search that ends at code 0 with a count of 32 or more, or at code 31
with a count below 32, is flagged as a miss. The decision is taken from the
comparator's raw latch output on the falling edge, as the output register
takes it, and again on the rising edge (the sign from the output code's top
bit).

The search runs only while awake: a cal_start in sleep is held until the
wake, and a sleep in a trial restarts that trial, whose settling periods
cover the wake-up. The calibration clock gate is open only while a search is
pending or running, or while cal_start or trim_write is high. Ready is a
finished search, or a write through the trim port, AND a wake counter on the
gated conversion clock that counts nine gated periods after each wake and
after the input returns from the calibration levels; the worst wake figure
is 7.8 periods (crossed corner ss_hot, Section 2.10), and the first gated
period comes two to three periods after en. The counter has its own clock
gate, which stops once it has counted.

One Yosys run maps the whole logic with kisfad_convert kept as a module of
its own, so the whole-circuit decks that hold the conversion logic alone
simulate the same cells as the convert deck. The mapping leaves out the
kit's lpflow cells and the three- and four-input OR and NOR (Section 1.4).
The following table gives the logic's size at tt (build/logic/kisfad_logic.stat,
``make logic``).

.. list-table::
   :header-rows: 1

   * - Module
     - Cells
     - Flip-flops and latches
     - Area
   * - kisfad_convert
     - 42
     - 10 and 1
     - 470 um2
   * - kisfad_logic (kisfad_convert and kisfad_cal)
     - 816
     - 160 and 3
     - 8043 um2

3.2 Core model
--------------

model/kisfad_core_model.sv carries, per conversion, the sign decision on the
sampled input against the sign comparator's threshold at its trim code, the
folding transfer of that sign at the flash decision instant (piecewise
linear through the measured points), the residue of the previous flash input
and the feedthrough of the input's change during hold, and each flash
comparator's threshold at its trim code with its offset and decision noise
referred through the folding gain at its threshold. Offsets are drawn from
N(0, sigma_k) with sigma_k from benches/offset_sigma.tsv, with a fixed seed
for each of the 16 dies; die 0 is the nominal die. The ladder taps settle
with a time constant of one period after the ladder switch closes, from the
wake budget of three periods (architecture, Section 5.4); this is a budget,
not a measurement.

The parameters at tt (model/parameters_tt.txt) come from ``make
parameters`` (``signoff sim signoff/records/characterise.toml
model_parameters --corner tt``, three decks at once, 5.5 minutes of wall
time and 16.2 CPU-minutes, after the flash latch change of Section 1.4).
The following table gives its main figures.

.. list-table::
   :header-rows: 1

   * - Figure
     - Positive input
     - Negative input
   * - Folding gain, input held, at 1, 2, 4, 8 and 15 LSB
     - 0.946, 0.912, 0.894, 0.883, 0.871
     - 0.933, 0.907, 0.892, 0.882, 0.871
   * - Residue share of the previous flash input
     - 0.00075
     - 0.00078
   * - Feedthrough, flash input per input change in hold
     - 0.0091
     - 0.0090

The sampling instant is 1.86 ns and the flash decision 3.66 ns after the clock
rise, from the fold circuit, which drives the clock generator without the
clock gate. Decision noise is 0.586 mV rms at the ADC input (an estimate from
.noise). With the input held the folding gain is 0.87 to 0.95, above the 0.85
for which the taps are set, so every flash comparator's mid-code threshold
lies low, by 5.7 mV (comparator 1) to 13.9 mV (comparator 15) at the ADC
input; the sign comparator's lies at -0.02 mV. The fold run of trim_flash
reads the gains with the next level's step in hold, 0.853 at 15 LSB against
0.871 held, and trim_flash refers its thresholds through those gains; this
stands in signoff/pending (trim-flash-gain-feedthrough), as does a residue
that depends on the sign of the previous sample, up to 1 mV at the flash
input at small levels, which the model does not carry
(model-sign-flip-residue).

3.3 Model figures at tt
-----------------------

``make model`` runs the calibration RTL on the core model with the
parameters at tt for the 16 seeded dies; each die is calibrated, read back
through the trim port, and then converts a slow ramp (64 samples an LSB over
+-17 LSB) and a coherent sine of -0.5 dBFS at 2039/4096 of the sample rate
over 4096 samples. INL and DNL come from the transition levels of the ramp
against the ideal grid, SNDR from the FFT of the sine. These figures are not
rows yet; the adc bench judges them at every corner. The following table
gives the worst over the dies.

.. list-table::
   :header-rows: 1

   * - Figure
     - Worst of 16 dies
   * - INL
     - 0.180 LSB
   * - DNL
     - 0.266 LSB
   * - SNDR
     - 30.57 dB
   * - Searches that missed
     - 0

The run took 24 s on one core. Its noise draws follow the order of events in
the simulation, so a change of the logic's timing moves single figures by a
few hundredths of an LSB: before the evaluation stage of Section 3.1 the same
run read a DNL of 0.234 LSB and an SNDR of 30.65 dB, and on the parameters
measured before the flash latch change of Section 1.4 an SNDR of 30.69 dB.

3.4 Logic bench
---------------

The logic bench (benches/logic_tb.sv, ``signoff sim signoff/kisfad.toml logic
--corner tt``) runs in Icarus Verilog around the core model. It checks the
encoder against every thermometer code and each single bubble in both orders;
the conversion logic alone, code for code, with the first gated fall after a
wake loading nothing; the synchroniser and the ladder through low glitches of
en; the search on placed thresholds, noiseless and with noise of a quarter
step, at a quarter, a half and three quarters of a step from the thresholds,
and past both ends of the trim; the search on four seeded dies of the
measured model, each result within its step plus twice the noise of its
level and every miss beyond reach; cal_start in sleep; a sleep at five points
of a search; rst_n in a search; the trim port written, read back and ignored
in a search; the codes held through sleep; and ready, nine gated periods after
each of three wakes, never high with a stale code. Over the whole run it
counts flash strobes while the ladder is off and short pulses of the gated
clock. It made 847 checks with no failure and no unknown output after reset,
in 41 s. The planted fault tests/faults/sixth_trial_farther.patch fails 32 of
its checks.

3.5 Whole-circuit decks with the new logic
------------------------------------------

The convert deck holds the IP top (spice/kisfad_ip.spice): the analog core
with the whole synthesised logic, rst_n setting every trim register to
mid-code and the search idle with its clock stopped. The following table
compares it with the deck on the conversion logic alone (``signoff sim
signoff/kisfad.toml convert --corner tt``, with the 790-cell logic before the
evaluation stage of Section 3.1).

.. list-table::
   :header-rows: 1

   * - Figure
     - Conversion logic alone
     - Whole logic
   * - code_error_lsb (ramp and sine)
     - 1
     - 1
   * - power_mw
     - 2.0926
     - 2.1021
   * - Power from vddd
     - 0.0908 mW
     - 0.0990 mW
   * - CPU time
     - 14.0 min
     - 80.6 min
   * - Peak memory
     - 1.46 GB
     - 6.4 GB

The idle calibration logic costs about 9.5 uW, 8.2 uW of it from vddd,
within the 0.02 mW of the power budget. The deck is 5.8 times slower a
time point, since the logic's 8,678 transistors (8,150 of them in kisfad_cal,
4,234 in its flip-flops) are evaluated at every step against the core's
1,742 devices; parsing takes 217 s and the operating point 24 s, with
dynamic gmin stepping. ``.options bypass=1`` took 240 s against 309 s on a
40 ns slice and was not adopted, and a .nodeset on the flash latches made
the operating point slower (58 s).

The held-input wake run has two more cases after its four sleeps: en low for
one period, across a clock rise and 1 to 2.5 ns ahead of a flash strobe, and
a 1.8 ns glitch that the synchroniser misses. Its count now takes the codes on
every fall of the gated clock: while asleep only the last code and the
correct one are allowed, after a wake the code held through it and the
correct one, and after a glitch the code before it and the correct one. A
scratch copy with ladder_on set back to en AND rst_n reads 10 wrong codes at
tt (24 registered at three sleep entries, 24 after the one-period low and 23
after the glitch). The following table gives the run at each corner
(``signoff sim signoff/kisfad.toml wake_held --corner CORNER``).

.. list-table::
   :header-rows: 1

   * - Corner
     - wake_wrong_codes
     - Code held through each sleep
     - CPU time
   * - tt
     - 0
     - 22
     - 9.0 min
   * - ss_cold
     - 0
     - 22
     - 9.5 min
   * - ff_hot
     - 5
     - 22
     - 10.2 min

At ff_hot the first conversion after each of the four wakes, and after the
one-period low, reads 23 once; counted after the wakes alone that is the 4 of
step 2. Scratch runs with more nodes saved show comparator 8 firing 1 to 2 ns
late on the first strobe after each clock stop while comparator 7 stays low,
with fp - fn within 0.7 mV and tap 7 within 0.4 mV of their steady values.
The row stays in signoff/pending. The wake bench reads 4.4 cycles at tt.

3.6 CI time
-----------

``bash .ci/run`` in a fresh clone of commit 369e217 with an empty HOME, on 8
cores, took 91.8 minutes of wall time and 371 CPU-minutes (22,042 s user and
205 s system, from /usr/bin/time) and ended SIGNOFF OPEN with exit 0;
signoff/fold.toml ended SIGNOFF PASS. The specification check of
signoff/kisfad.toml took 86 minutes (5168 s), set by the convert deck at tt,
and the two planted faults of that configuration 4.2 minutes. The first try
of the same run, with the trim searches at four decks each, started about 20
single-thread decks on the 8 cores, and the convert deck had 3.6 CPU-minutes
after 12 minutes; it was stopped, and the searches now run one deck at a
time in the whole run (flash_jobs and sign_jobs of signoff/kisfad.toml), so
that the convert deck keeps a core.

``bash .ci/run`` in a fresh clone of commit 6ee5f9c with an empty HOME, on 8
cores, took 41.2 minutes of wall time and 160 CPU-minutes (9485 s user and
122 s system) and ended SIGNOFF OPEN with exit 0; signoff/fold.toml ended
SIGNOFF PASS. The specification check took 38.5 minutes (2309 s) and the
two planted faults 1.9 minutes. The convert deck ran 38.4 minutes on one
thread, against about 85 in the run above; its logic is now the mapping of
Section 3.1 with kisfad_convert as a module of its own and without the lpflow
cells, and the cause of the difference was not traced. The shuffled bench
took 15.7 CPU-minutes over its three corners. The run of commit 86d386c, the
first cut of the flash latch change, took 44.2 minutes and 164 CPU-minutes
and ended SIGNOFF FAIL on three offset rows (Section 1.4). The same run on
commit 904f7b4 (clean-ups of the synthesis and netlist scripts and of the
shuffled bench's generator, no circuit change) took 45.7 minutes and 181
CPU-minutes (10,729 s user and 123 s system), read the same figures and
ended SIGNOFF OPEN with exit 0. The CI time stands in signoff/pending
(ci-time), against the plan's 30 minutes.
