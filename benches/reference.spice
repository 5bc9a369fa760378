* ==============================================================================
* reference.spice  ladder reference and tap spacing of the benches
* ==============================================================================
* Tap pair k sits k * tap_gain * 31.25 mV apart, the threshold of flash
* comparator k at the flash input for a folding gain of tap_gain, so the
* reference pins span vdd/2 +- tap_gain / 4.
.param tap_gain = 0.85
.param ref_half = {tap_gain / 4}
.param tap_unit = {ref_half / 16}
