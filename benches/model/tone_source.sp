* 5 MHz tone from the source, its amplitude stepped by a fixed ratio every few periods, at
* the tone's zero crossings
.param tone=5e6 periods=3 steps=16 first=2m ratio=1.36
.csparam tone_step_s={periods/tone}
.csparam tone_steps={steps}
.csparam tone_stop_s={periods*steps/tone}
bsource src 0 v = first*pow(ratio, min(floor(time*tone/periods), steps - 1))*sin(2*pi*tone*time)
