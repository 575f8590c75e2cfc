# ------------------------------------------------------------
# antennas.tcl  antenna check of the routed encoder
# ------------------------------------------------------------

read_db $::env(ENCODER_ODB)
check_antennas -verbose
