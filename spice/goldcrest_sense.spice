* goldcrest_sense channel
.subckt goldcrest_sense VDD VSS IBIAS EN RANGE SENSE OUT OPEN
xbias VDD VSS IBIAS EN EN_I EN_N EN_D VBN VBP VBT VTH gs_bias
xexc VDD VSS VBP EN_I EN_N EN_D RANGE SENSE gs_exc
* unity gain, INN tied to OUT
xbuf VDD VSS VBT EN_I EN_N SENSE OUT OUT gs_buf
xcomp VDD VSS VBN VTH SENSE EN_I EN_N EN_D OPEN gs_comp
.ends goldcrest_sense
