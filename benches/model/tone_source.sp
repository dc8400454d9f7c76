* Tone from the source, its amplitude stepped by a fixed ratio every 2.5 periods (the two
* read and half a period to settle), at the tone's zero crossings: 5 MHz for the fit, 10 MHz
* for a check outside it. The step limit is 4.9 ns at 5 MHz and scales with the period.
.param tone=5e6 periods=2.5 steps=16 first=2m ratio=1.36
.csparam tone_hz={tone}
.csparam tone_step_s={periods/tone}
.csparam tone_steps={steps}
.csparam tone_stop_s={periods*steps/tone}
.csparam tone_limit_s={0.98/tone/40}
bsource src 0 v = first*pow(ratio, min(floor(time*tone/periods), steps - 1))*sin(2*pi*tone*time)
