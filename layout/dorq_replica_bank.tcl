set cell dorq_replica_bank

# fixed tank capacitor, the replica's one centre trim
set fix_w 11.0
set fix_l 10.13

# unit slice at 6/11 of the main bank's admittance, extracted
set unit_w 6.48
set unit_l 6.48
set sw_w 5.02
set sw_nf 5

# mos capacitors at 6/11, bias resistors near 11/6
set mcap_w 4.935
set mcap_nf 21
set res_l 91.6

# the main bank's floorplan at these sizes
source [file join [file dirname [info script]] dorq_cap_bank.tcl]
