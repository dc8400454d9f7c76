* 100 Ohm at the pin of a 200 Ohm source: |S11| = 1/3
vsrc src 0 dc 0 ac 1
rs src drv 200
ccoupling drv pin 100n
rload pin 0 100
.control
ac dec 20 1e5 1e8
write ac_r100.raw frequency v(src) v(drv) v(pin)
.endc
.end
