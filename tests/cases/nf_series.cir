* noise of a 200 Ohm source through 200 Ohm into an open output: F = 1 + (200/200) T/290
vsrc src 0 dc 0 ac 1
rs src a 200
rseries a out 200
.control
if $?temperature
else
  set temperature = 27
end
option temp = $temperature
noise v(out) vsrc dec 10 1e6 1e8
setplot noise1
write noise_series.raw frequency inoise_spectrum
set filetype = ascii
write noise_series_ascii.raw frequency inoise_spectrum
.endc
.end
