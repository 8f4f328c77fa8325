# Power-down current read through trapezoidal ringing

The first pd testbench averaged i(vdd) from 70 to 80 us with ngspice's default trapezoidal integration. The readings scattered from -2.5 to +3.3 nA between runs that should agree (tt at 1.98 V, both ranges), and a negative supply current came out at tt, ss_cold and sf_cold. Inside the window the VDD current swung by about +/-2 uA from one step to the next, which is the well-known trapezoidal ringing of capacitor currents, not a circuit effect.

We now set `option method=gear` in every testbench that reads a supply current (pd, power, function). The same tt run then reads a steady 0.47 nA, with no step above 0.5 nA. The wake testbench keeps trapezoidal integration, because it reads voltages and gear damping could hide a real ringing of the loop.
