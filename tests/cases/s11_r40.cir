* 40 Ohm at the pin of a 50 Ohm source: |S11| = 1/9
vsrc src 0 dc 0 ac 1
rs src drv 50
ccoupling drv pin 100n
rload pin 0 40
.control
ac dec 20 1e5 1e8
write ac_r40.raw frequency v(src) v(drv) v(pin)
.endc
.end
