# Clock-path sweep of every code: CPU and settling

Run: `signoff sim signoff/lane.toml clock_path --corner tt_27C_1v80` and the model bench at every corner (`signoff sim signoff/lane.toml model --corner CORNER`), schematic, with the phase interpolator in the clock path.

What was seen: the clock-path deck that held each of the 128 codes a period and a half took 491 CPU s at tt, and it runs in the model and the lane bench at every corner and in the CTLE fault's reruns (ten runs in CI). At ss_m40C_1v71 the model then stopped the bench, because the measured closes fell from code 56 to code 64 and code 64's odd close read a whole period late. A deck that holds every eighth code a period and a half took 134 CPU s at tt, but at ss_m40C_1v71 its closes still moved by up to 36 ps (code 80) against the same deck with a hold of three and a half periods, and code 64 still fell behind code 56 by 3 ps with the longer hold.

Cause: at the cold slow corner the pi's weight decode settles in more than a period after a code change (the pi's own failure notes give the node), and near the quadrant boundary at code 64 the pi's phase is flat, so even a settled code 64 samples a little before code 56.

Fix: the deck measures every eighth code, holds each three and a half periods (each quadrant's first code three more) and measures the last crossings before the next change, and the model interpolates the codes between. The model accepts a measured code that falls behind the one before by less than the eight steps between them, and the pi bench judges the single steps. The deck's CPU time is in the datasheet's CPU table from the clean CI run.
