# CMS split in two by the redrawn rx_preamp

## What failed

After the redesign the first drawing of rx_preamp passed DRC, but LVS in `signoff run signoff/lvds_rx_core.toml` found 25 nets in the layout against 24 in the schematic. The CMS trunk at x = −7.0 µm held only the CMS end of RL2, and the gates of MNF1, MNF2 and MCA sat with the end of RL1 on the trunk at +7.0 µm.

## Cause

The two CMS trunks were joined only by the gate strap of the old fold sinks, which spanned the whole width of their row. The new sinks take their gates from VBS, and the rows that now carry CMS gates (the output CM sinks and the CM amplifier's pair) were a few µm wide. The script stretches a strap to the nearest trunk of its net only, so no strap crossed both trunks. A single trunk at +7.0 µm did not help either, because the CMS strap of RL2 then had to run past its own PN strap on the same line, which the script refuses.

## Fix

MNF1 and MNF2 are drawn as ten fingers each, first of 0.5 µm and now of 1 µm (failure note: Output common mode pushed by the ripple at ss_cold), so that their common CMS gate strap spans both trunks. The schematic follows. LVS then gives 25 devices and 13 ports matched, DRC stays clean, and the planted fault `mn2_unit_on_fp1` is caught.
