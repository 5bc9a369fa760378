# KISFAD

KISFAD is a 5-bit, 200 MS/s folding flash ADC for the SKY130 process, the
baseband quantizer of a duty-cycled impulse-radio UWB receiver. A passive
charge-sharing folding stage samples the 1.0 Vpp differential input on two MIM
capacitors, a StrongARM sign comparator decides the MSB, and a chopper steered
by the raw sign outputs shares the sampled charge onto a 4-bit flash of fifteen
StrongARM comparators with built-in thresholds from a resistor ladder and 5-bit
MOS-capacitor trim. There is no amplifier and no bias circuit: apart from the
ladder every block draws only dynamic power, and in sleep the ladder is
switched off so that the converter wakes to valid codes in a few cycles. A
calibration search in the logic sets each comparator's trim code at start-up
and holds it through sleep; a real-number model of the analog core runs that
search over seeded dies.

## 1. Block diagram

```
 inp,inn ──┬─[TG]─┐               ┌──────── chopper ─────────┐
 calp,caln ┴─[TG]─┴─ Cs+,Cs- ─────┤ pair on only when its own  ├── fp,fn ──┬─ flash_comp x15 ── SR ──┐
                   (cap_mim_m3_1) │ raw sign output is low     │ (shorted  │  aux pairs on ladder taps │
                          │       └────────────────────────────┘  in track)   5-bit MOS-cap trim       │
                          └── sign_comp (StrongARM, own 5-bit trim) ── SR ── sign register (phi_f) ────┤
 refp,refn ── ladder (res_high_po, sleep switch, decoupled taps) ── aux gates                         │
 clk ── clock gate (vddd) ── clkgen (delay line) ── track, phi_s, phi_f                                │
 kisfad_convert (vddd): en synchroniser, clock gate, Gray encoder, output register ◄───────────────────┤
 kisfad_cal (vddd): search, 16 x 5 trim registers and port, cal_sel, ready ◄───────────────────────────┘
        ── gray[4:0], ready, cal_sel[3:0], trim_q[4:0]
```

## 2. Results

The following table gives each row of the specification at the corner where
it is worst of tt, ss_cold (ss, 1.7 V, -20 C) and ff_hot (ff, 1.9 V, 85 C),
from the CI run of `bash .ci/run` (`signoff run signoff/kisfad.toml`) in a
fresh clone at commit 6ee5f9c, unless another run is named. The folding stage
is simulated from its extracted layout (capacitance only, `parasitics = "c"`);
every other block from its schematic netlist, with junction areas and
estimated wire loads between blocks. The convert deck holds the whole
synthesised logic, the calibration search included, reset and idle.

| Row | Limit | Result | Worst at | Status |
|---|---|---|---|---|
| function_typical: untrimmed 64-step ramp and near-Nyquist sine, largest code error | at most 1 LSB | 1 LSB | tt (only) | met at its limit |
| power at 200 MS/s, input near Nyquist | at most 3 mW | 2.133 mW | tt (only) | met |
| fold_gain: gain at the innermost threshold, loaded by the flash | at least 0.7 | 0.784 | tt | met; the plan's budget of 0.75 is met at every locked and crossed corner |
| sign_trim_range | at least 60 mV | 67.2 mV | ss_cold | met |
| sign_trim_step | at most 8 mV | 7.44 mV | ff_hot | met |
| flash_trim_range (all fifteen comparators) | at least 60 mV | 61.4 mV | ss_cold | met, 2 % of margin |
| flash_trim_step (all fifteen comparators) | at most 8 mV | 7.17 mV | ff_hot | met |
| wake: enable to the first correct code, input moved in sleep from negative full scale to +0.5, +8.5 and +14.5 LSB | at most 10 cycles | 4.4 cycles | tt | met; with every trim at 16 and the input moved in sleep from the centre of code 22 to the centre of code 5, the first conversion after the wake was one code off at tt (4 for 5; whole-circuit run at commit 9bbf5aa, en rising 0.3 ns after a clock rise), so the first correct code came one period later |
| sleep_current: vdda plus refp, asleep | at most 5 uA | 1.10 uA | ff_hot | met |
| noise (stretch), estimate from .noise | at most 4 mV | 0.84 mV | ff_hot | met |
| offset_sigma (stretch), outer flash comparator, 20 samples | reported | 9.4 mV | tt | measured |
| logic_bench: failures of the self-checking logic bench (847 checks) | 0 | 0 | no corner | met |
| logic_reset: output bits unknown after reset | 0 | 0 | no corner | met |
| flow_violations | 0 | 0 | no corner | met |
| flow_setup: worst setup slack, slow and fast corners, 5 % derate | at least 0 ns | -2.27 ns | slow (ss, 1.60 V, -40 C) | missed, pending; the constraints hold the flash latch timing of the shuffled bench, and phi_f is declared without the flow's latency on clk_gated (design notes, Section 1.7) |
| flow_hold | at least 0 ns | 0.163 ns | fast | met |
| inl, dnl, sndr (adc bench), function, agreement (ramp bench) | | | | not built, pending; `make model` at tt reads 0.18 LSB, 0.27 LSB and 30.6 dB |

The project's own rows, from the same run, are listed below.

| Row | Limit | Result | Worst at |
|---|---|---|---|
| track_settling: full-scale step at the end of track | at most 7.8 mV | 4.83 mV | tt (6.44 mV at the crossed corner ss_hot, design notes Section 2.10) |
| wake_wrong_codes: codes through four sleeps and two lows of en that are neither held nor correct | 0 | 5 (missed, pending: the first conversion after each clock stop is one high) | ff_hot (0 at tt and ss_cold with the input held; with the input moved during the sleep the first conversion after a wake is wrong at tt and ss_cold too) |
| function_shuffled: untrimmed, 64 levels a quarter LSB from a threshold in seeded order, set 0.1 ns after each clock rise, largest code error | at most 1 LSB | 1 LSB | every corner |
| common_mode_shift: outer threshold for a 10 mV shift | at most 0.5 LSB | 0.37 LSB | ss_cold |
| sign_trim_min_step | above 0 | 3.94 mV | ss_cold |
| flash_trim_min_step | above 0 | 2.84 mV | ss_cold |
| sign_trim_coverage | at least 5 mV | 41.7 mV | ss_cold |
| flash_trim_coverage | at least 5 mV | 11.4 mV | ss_cold |
| offset_sigma_0 to offset_sigma_15: each 20-sample sigma against 1.26 times its 50-sample constant | per comparator | all met, closest the sign comparator at 8.53 mV against 9.7 mV | tt |
| sign_decision on the extracted stage (signoff/fold.toml) | at most 0.4 ns | 0.352 ns, SIGNOFF PASS | ss_cold |

That run took 41.2 minutes on 8 cores (160 CPU-minutes), against the 30 of
the plan, and ended SIGNOFF OPEN with every open row in signoff/pending: the
convert deck alone took 38.4 minutes of it on one thread, since the idle
calibration logic is evaluated at every time step (design notes, Section
3.5). Three
planted faults run in CI. The crossed chopper pair gated from the same sign
output as the straight one (tests/faults/chopper_one_sign.patch, in the
schematic and the layout script) makes fold.gain_inner negative, the crossed
chopper nfets gated from the straight signal in the layout script
(tests/faults/crossed_gate_from_straight.patch) fail LVS, and a sixth
calibration trial that keeps the farther code
(tests/faults/sixth_trial_farther.patch) fails the logic bench. The sampling
switches are low-Vt transmission gates with half-size dummies in antiphase
(KISFAD design notes, Section 1.2), every flash comparator has kickback
neutralisation (Section 1.1), and the sign comparator equalises its
integration nodes in reset (Section 1.5). The calibration logic and the core
model are described in Section 3 of the design notes. Every open item stands
with its reason in signoff/pending.

## 3. Use

Two commands do all set-up on a fresh machine of this project's kind (Debian
with the EDA tools and the sky130A kit under `$PDK_ROOT`):

| Command | What it does |
|---|---|
| `make sim` | builds the netlists and the logic, then runs the convert bench at tt and prints its figures |
| `make layout` | draws the folding stage with Magic (build/layout/fold_stage.gds) and writes its LVS schematic |
| `make model` | runs the calibration RTL on the core model with the parameters at tt over 16 seeded dies and prints INL, DNL, SNDR and the searches that missed |
| `make logic-bench` | runs the self-checking logic bench and reset test in Icarus Verilog |
| `make flow` | takes the logic through the stock OpenROAD flow and times it at the slow and fast corners |
| `make parameters` | measures the core model's parameters at tt on transistors and writes model/parameters_tt.txt (recorded run) |
| `make sigma` | runs the offset bench over 50 seeded samples at tt and writes the sigma constants, benches/offset_sigma.tsv |
| `make thresholds` | finds every comparator's mid-code threshold through the analog core at tt (recorded run) |
| `make crossed` | runs the shortest bench of each block at the crossed corners of signoff/records/characterise.toml |
| `bash .ci/run` | installs the packages, builds everything, runs the unit tests, then `signoff run` on each configuration in signoff/ |

The project needs `signoff`, the sign-off command installed with the machine
image, and judges nothing on its own: only the last line `SIGNOFF PASS` of
`signoff run` is signed off. Until every row is built and met, the run ends
with `SIGNOFF OPEN`, and each open row stands with its reason in
signoff/pending, which CI prints. The other tools are ngspice, xschem, Magic,
Yosys (with its built-in read_slang), Icarus Verilog and Python 3 with numpy
and pytest, and KLayout for the layout picture.

## 4. Files

The repository holds sources only; everything under build/ is made by make.

| Folder | Contents |
|---|---|
| cells/ | leaf cells as xschem schematics and symbols |
| spice/ | the levels above them, hand-written SPICE |
| rtl/ | conversion and calibration logic, SystemVerilog |
| model/ | real-number model of the analog core, its parameters at tt (generated) and the bench of `make model` |
| flow/ | settings and constraints of the OpenROAD flow of the logic |
| benches/ | ngspice decks of the sign-off benches and their post scripts |
| scripts/ | cell netlister, synthesis, kit-cell netlist writer, measurements, the shuffled bench's input generator, the folding stage's Magic layout script and its picture |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests of the measurements, writers and the model's parameter reader, planted faults |
| doc/ | design notes, the design review table and a picture of the folding stage layout |
