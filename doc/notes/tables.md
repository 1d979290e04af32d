# Sizing tables

## Model bins failing the parameter check

The first gm/ID deck ran ngspice without a `.spiceinit`. At tt the nfet_01v8 sweep aborted in BSIM4's parameter check (`Dsub = -1.04 is negative` in nshort_model.21 at L 1 um, 1.25 um fingers), and a test of other finger counts failed the same way in nfet_01v8_lvt (`Pclm` negative at L 1 um with 2.5 um fingers, and at L 0.5 um with 1.0 and 1.25 um fingers). The cause was the missing `set ngbehavior=hsa`, which signoff and the kit's own `spinit` set. Without it ngspice picks other bins for nf > 1. The generator now writes the same `.spiceinit` as signoff (one thread, `ng_nomodcheck`, `ngbehavior=hsa`), and every sweep runs clean at all three corners. Any private deck run outside signoff needs the same settings, or it will see different bins from the benches.

## Parallel resistor legs

The first CML table placed the load legs with the kit's `mult` parameter. The measured swing came out at the full leg resistance (600 mV instead of 200 mV at 800 uA), because `mult` in sky130_fd_pr__res_high_po only scales the mismatch term and does not parallel the resistor. Each leg is now a separate instance. Block netlists must do the same.

## What was run

All twelve gm/ID files and all six delay files were generated at tt, slow and fast with `.venv/bin/python tables/gen_tables.py`. A deck with a deliberately unreachable measure was run to confirm that a failed measure stops the generator. As a cross-check of the ft column, an AC run of nfet_01v8_lvt (L 0.15 um, VGS 0.9 V, tt) put the unity current gain at 59.8 GHz against 55.9 GHz in the table. No test file was added under tests/.
