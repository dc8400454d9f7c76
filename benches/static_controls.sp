* Static control bits for benches of le_analog: awake, S1 closed, setting from sel50
* (wide_b low turns on the wide header section of the 50 Ohm setting). Each bit is fed
* through 100 Ohm, as a logic cell's output would: ideal sources straight on these gates
* stopped transients in their first picoseconds.
vrun run_level 0 {vdd}
rrun run_level run 100
vrun_b run_b_level 0 0
rrun_b run_b_level run_b 100
vwide_b wide_b_level 0 {vdd*(1-sel50)}
rwide_b wide_b_level wide_b 100
vtrack track_level 0 {vdd}
rtrack track_level track 100
vtrack_b track_b_level 0 0
rtrack_b track_b_level track_b 100
vs200 s200_level 0 {vdd*(1-sel50)}
rs200 s200_level s200 100
vs50 s50_level 0 {vdd*sel50}
rs50 s50_level s50 100
vmsel msel_level 0 {vdd*sel50}
rmsel msel_level msel 100
