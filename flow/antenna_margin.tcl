# Jumpers, and diodes where a jumper is not enough, for every net within 20% of its antenna ratio,
# so that the detailed routes rarely need a diode afterwards. A diode inserted here gets its access
# points from this step, while one inserted after detailed routing costs a second pin access of
# the whole block (see antenna_repair.tcl).
repair_antennas -ratio_margin 20
