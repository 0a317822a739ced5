# Noise shares of the drawn core fall into one group

With the drawn core simulated from its extraction, the noise testbench gives 0 uV to the first and second stages and puts 150 uV, half of the variance at ss_bcs_hot, under the group then labelled "rest of the core (cmfb on the schematic)" (`make crossings`, and `signoff sim signoff/sylhold.toml noise --corner slow_hot,tt --samples 0`). The total is not affected. Only the split is.

## Cause

The groups are formed from the device names of the schematic, and the extraction renumbers the devices of the core, so none of its transistors matches the names of the first and second stages.

## Fix

The remainder group is now labelled as the core transistors that no stage name matches, all of them on the extracted core, so the printed split no longer names the cmfb. Grouping the extracted devices by the nets they touch is not built, so the stage shares can still be read only from a run with --schematic. The total is the figure the noise row judges.
