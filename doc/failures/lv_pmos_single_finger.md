# Wide lv PMOS drawn as one finger

## What failed

The first delay table from `scripts/driver_delay.py` gave a 24/80 um sg13_lv
inverter a rising edge of 6.1 ns (10-90 %) on 25 pF at tt and 13.8 ns at slow.
The falling edge was 2.5 ns, and the plates' edges must stay near 2 ns.

## Cause

Every device in that run had ng=1. In the kit's PSP model, one 80 um
sg13_lv_pmos finger carries 4.4 mA at |Vgs| = 1.2 V and |Vds| = 0.6 V, while
the same width in eight 10 um fingers carries 13.2 mA and in sixteen 5 um
fingers 13.3 mA. The lv NMOS changes by only about 10 % over the same range.

## Fix

The table script and the plate drivers split every lv device into fingers of
at most 5 um (ng = width / 5 um, rounded up). With that, the 24/80 inverter
rises in 2.2 ns at tt and 3.0 ns at slow, and the last stage was resized to
40/96 um for edges near 1.7-2.2 ns at tt.
