* EN for the wake runs: awake from the operating point, a 3 us sleep, 2 us awake after it.
* The sleep current is read over the last half of the sleep.
.param sleep=1.6u wake=4.6u edge=0.2n
.csparam wake_stop_s={wake+2u}
.csparam asleep_from_s={sleep+1.5u}
.csparam asleep_to_s={wake}
venable en_level 0 pwl(0 {vdd} {sleep} {vdd} {sleep+edge} 0 {wake} 0 {wake+edge} {vdd})
renable en_level en 50
