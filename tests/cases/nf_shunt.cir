* noise of a 50 Ohm source loaded by 200 Ohm to ground: F = 1 + (50/200) T/290
vsrc src 0 dc 0 ac 1
rs src out 50
rshunt out 0 200
.control
if $?temperature
else
  set temperature = 27
end
option temp = $temperature
noise v(out) vsrc dec 10 1e6 1e8
setplot noise1
write noise_shunt.raw frequency inoise_spectrum onoise_spectrum
.endc
.end
