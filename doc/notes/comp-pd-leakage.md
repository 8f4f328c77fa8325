# gs_comp: power-down leakage of the output inverter

The second inverter first had a pull-up of pfet_01v8_lvt at W = 1 um and L = 1 um. With OPEN low its gate is at VDD, so the whole supply sits across an lvt device at V_GS = 0. The comp bench at fs_hot with VDD at 1.98 V gave i_pd_na = 19.5 for gs_comp alone, against a share of about 20 nA. That run used a stand-in for gs_bias in a scratch folder, because gs_bias held no devices yet. An operating point in power-down put 18.8 nA of it in that one device.

We made the pull-up 0.42 um wide and 4 um long. The same scratch run then gave 1.4 nA, and the comp bench on the real gs_bias gives 1.44 nA at fs_hot and 1.98 V. The largest leak left is the mirror output device, at about 0.7 nA, which has the full supply across it while the output clamp holds the OTA output at VSS.
