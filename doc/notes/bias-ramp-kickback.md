# EN_D ramp cell disturbed the bias lines

The first EN_D delay charged its MIM capacitor from a U cell on VBP. At the top of the ramp that cell leaves saturation, and the change of its gate charge moved VBP by about 1 mV between 5 and 7 us after EN, after the excitation had already settled. In the exc bench at tt (10 uA range, SENSE at 0.6 V) the excitation current dipped by 0.5 % at 5.5 to 6.5 us after EN, and the 0.1 % settling time was 7.4 us. It was 3.6 us once the ramp left VBP.

Moving the ramp cell and the VTH cell to one shared local U line only moved the problem. The bias bench at tt then gave t_vth_us = 6.6 against t_en_d_us = 3.8, because the ramp upset VTH after EN_D had risen.

The VTH cell and the ramp cell now each have a local U line of their own, each fed 1 uA by a cascoded VBN unit and biased by one U diode. Both lines start together, so the ramp still follows the VTH filter current, and the ramp line carries nothing else. The two local diodes cost 2 uA of supply current. The 10 uA excitation now settles to 0.1 % in 3.5 to 4.4 us at the five corners (exc bench, samples 0).
