* Static control bits for benches of le_analog: awake, S1 closed, setting from sel50
* (wide_b low turns on the wide header section of the 50 Ohm setting)
vrun run 0 {vdd}
vrun_b run_b 0 0
vwide_b wide_b 0 {vdd*(1-sel50)}
vtrack track 0 {vdd}
vtrack_b track_b 0 0
vs200 s200 0 {vdd*(1-sel50)}
vs50 s50 0 {vdd*sel50}
vmsel msel 0 {vdd*sel50}
