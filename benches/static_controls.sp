* Static control bits for benches of le_analog: awake, S1 closed, setting from sel50
vrun run 0 {vdd}
vrun_b run_b 0 0
vtrack track 0 {vdd}
vtrack_b track_b 0 0
vs200 s200 0 {vdd*(1-sel50)}
vs50 s50 0 {vdd*sel50}
vmsel msel 0 {vdd*sel50}
