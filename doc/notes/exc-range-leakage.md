# Leakage of the idle range cells

With RANGE low the 90 range cells have their gates at VDD, but pfet_01v8_lvt still leaks at fs_hot. An operating point of one U cell (W=3, L=12 with its cascode) at fs_hot gave 0.53 nA with SENSE at 0 V, at both 1.62 V and 1.98 V. The 90 idle cells therefore add about 48 nA to SENSE in the 10 uA range, a +0.5 % excitation error. That matches the exc bench at fs_hot (10 uA range, samples 0), whose error was about 0.5 % above the trend of the other corners. The same cells would put about 50 nA on the power-down current when SENSE is low.

The drains of the range cells now join a node (range_out) that reaches SENSE through an nfet_01v8 switch (W=20, L=0.5), which is open in power-down and in the 10 uA range. In power-down the cell leakage only charges range_out towards VDD and stops, and the switch leaks in the pA range. That stored charge later caused an overshoot at wake, so range_out is now clamped to VSS while the channel is enabled and the switch is open (see "SENSE overshoot at wake in the 100 uA range"). The clamp carries the idle cells' leakage only while enabled, where it does not count. In the 100 uA range the switch drops 20 mV at tt and 31 mV at ss_cold with SENSE at 0.6 V (exc bench, samples 0). The switch sets the compliance of that range, which is given in "gs_exc design".
