* goldcrest_sense behavioural view
* The card gs_channel_card carries the parameters of one corner (models/gs_channel_tt.spice
* holds the typical ones), and build/models/goldcrest_sense.osdi must be loaded with `osdi`.
.subckt goldcrest_sense VDD VSS IBIAS EN RANGE SENSE OUT OPEN
nchannel VDD VSS IBIAS EN RANGE SENSE OUT OPEN gs_channel_card
.ends goldcrest_sense
