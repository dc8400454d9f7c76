# le_bias: failures met

## IREF_OTA 25% high
With MN1 as 15 x 1/2 um the core's NMOS sat at VN = 0.26 V, deep in weak inversion, and the
IREF_OTA copy read 3.06 uA for 2.46 uA intended (tt): its drain at 0.7 V against the diode's
0.26 V moves the current through drain-induced barrier lowering. Fix: fingers of 0.3/8 um
(VN 0.42 V, moderate inversion); the copy now reads 2.58 uA (+3%) at tt, 1.95 to 3.93 uA over
the corners as the core current moves. The core resistor went from 40 to 95 squares to keep
4.6 uA a branch.

## BIAS_OK delay out of its window at ff_hot
A mid-rail inverter on the timing capacitor gave 1.13 us (ff_hot) to 2.43 us (ss_cold): the
delay C V / I follows the core current, which doubles from ss_cold to ff_hot. 1.13 us is under
the 1.2 us minimum. Fix: a wide, short PMOS and a weak, long NMOS in the first inverter put
its trip near VDD - |Vtp|, which is higher exactly where the current is higher (1.32 V and low
|Vtp| at ff_hot). The delay now spans 1.53 to 2.42 us over the four corners.

## Awake current over budget at ff_hot (open)
The block draws 9.3 uA at tt besides its outputs but 14.1 uA at ff_hot, against 12 uA.
Cause: the constant-gm core current goes as 1/(mu R^2) and rises from 4.6 to 7.0 uA a branch
at ff_hot. A lower core current at tt would meet it, at the cost of a larger mirror ratio
to the IREF_LOOP units.
