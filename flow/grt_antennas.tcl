# ANTENNA REPAIR
# Diodes only, since the detailed router does not keep every layer jump that
# global routing plans. The margin covers nets that detailed routing makes
# longer than their guides.
repair_antennas -diode_only -ratio_margin 35 -iterations 5
check_placement -verbose
