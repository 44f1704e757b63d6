* IF buffer wire loads, estimated

* outputs to the baseband filter, 200 um each
.subckt wires_if_buffer IFP IFN VSS
cifp IFP VSS 40f
cifn IFN VSS 40f
.ends
