# Divider level switch: lv NMOS leakage at 125 C

## What failed

The plan put the second level's switch (the 8-unit string from the tap to
VSS, design review D18) on an lv NMOS with full gate drive. With a 2 x
0.5 um sg13_lv_nmos the divider bench at fast (125 C, ff) gave a ratio
error at SEL low of +1.47 % against 4.956 (row divider_ratio, limit
0.3 %), and its own printed share, leak_error_pct, 1.51 % (`signoff sim
signoff/purepump.toml divider --corner fast`, 2026-12-25, on the commit
before cdafa56). At tt and slow the errors were -0.015 % and -0.026 %.

## Cause

An off switch draws its leakage from the tap through the 2.4 Mohm string,
and the tap sees it through Rtop || Rbottom (0.81 units): about 45 nA at
fast moved the tap by 1.5 %. A probe deck with the gate, source and bulk at
0 V and 0.6 V on the drain gave 29 nA for a 1 x 1 um lv NMOS and 14 nA
for 0.3 x 1 um at fast: subthreshold channel current, not the junction
(the same 29 nA with the junction areas set to nothing).

## Attempts

Divider bench at fast, SEL low and SEL high:

| switch | ratio error, SEL low | leakage share | on-resistance share, SEL high |
|---|---|---|---|
| lv 2/0.5 um | +1.47 % | 1.51 % | 0.007 % |
| two lv 1/1 um in series | +0.24 % | 0.28 % | 0.053 % |
| two lv 2/1 um in series | +0.51 % | 0.55 % | 0.027 % |
| two lv 1/2 um in series | +0.17 % | 0.21 % | 0.104 % |
| hv 2/0.45 um | -0.038 % | 0.003 % | 0.015 % |

The probe deck gave the hv NMOS 2/0.45 um 0.12 nA off at fast, and 2.5 /
2.2 / 2.3 kOhm on with VDD on its gate at slow / tt / fast.

## Fix

One sg13_hv_nmos, 2/0.45 um, gate at VDD from the kit buffer on SEL. It is
the divider's only hv device; its gate never sees more than VDD and its
drain no more than the tap's 0.6 V.
