# KISFAD

KISFAD is a 5-bit, 200 MS/s folding flash ADC for the SKY130 process, the
baseband quantizer of a duty-cycled impulse-radio UWB receiver. A passive
charge-sharing folding stage samples the 1.0 Vpp differential input on two MIM
capacitors, a StrongARM sign comparator decides the MSB, and a chopper steered
by the raw sign outputs shares the sampled charge onto a 4-bit flash of fifteen
StrongARM comparators with built-in thresholds from a resistor ladder and 5-bit
MOS-capacitor trim. There is no amplifier and no bias circuit: apart from the
ladder every block draws only dynamic power, and in sleep the ladder is
switched off so that the converter wakes to valid codes in a few cycles.

## 1. Block diagram

```
 inp,inn ──┬─[TG]─┐               ┌──────── chopper ─────────┐
 calp,caln ┴─[TG]─┴─ Cs+,Cs- ─────┤ pair on only when its own  ├── fp,fn ──┬─ flash_comp x15 ── SR ──┐
                   (cap_mim_m3_1) │ raw sign output is low     │ (shorted  │  aux pairs on ladder taps │
                          │       └────────────────────────────┘  in track)   5-bit MOS-cap trim       │
                          └── sign_comp (StrongARM, own 5-bit trim) ── SR ── sign register (phi_f) ────┤
 refp,refn ── ladder (res_high_po, sleep switch, decoupled taps) ── aux gates                          │
 clk ── clock gate (vddd) ── clkgen (delay line) ── track, phi_s, phi_f                                │
 kisfad_convert (vddd): en synchroniser, clock gate, Gray encoder, output register ◄───────────────────┘
        ── gray[4:0]
```

RESULTS_TABLE

## 3. Use

Two commands do all set-up on a fresh machine of this project's kind (Debian
with the EDA tools and the sky130A kit under `$PDK_ROOT`):

| Command | What it does |
|---|---|
| `make sim` | builds the netlists and the conversion logic, then runs the convert bench at tt and prints its figures |
| `bash .ci/run` | installs the packages, builds everything, runs the unit tests and the encoder test, then `signoff run` on each configuration in signoff/ |

The project needs `signoff`, the sign-off command installed with the machine
image, and judges nothing on its own: only the last line `SIGNOFF PASS` of
`signoff run` is signed off. Until every row is built and met, the run ends
with `SIGNOFF OPEN`, and each open row stands with its reason in
signoff/pending, which CI prints. The other tools are ngspice, xschem, Yosys
(with its built-in read_slang), Icarus Verilog and Python 3 with numpy and
pytest.

## 4. Files

The repository holds sources only; everything under build/ is made by make.

| Folder | Contents |
|---|---|
| cells/ | leaf cells as xschem schematics and symbols |
| spice/ | the levels above them, hand-written SPICE |
| rtl/ | conversion logic, SystemVerilog |
| benches/ | ngspice decks of the sign-off benches and their post scripts |
| scripts/ | cell netlister, synthesis, kit-cell netlist writer, measurements |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests of the measurements and writers, the encoder bench, planted faults |
| doc/ | design notes and the design review table |
