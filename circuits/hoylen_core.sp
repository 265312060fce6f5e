.subckt hoylen_core vdd vss pd ab armed eq trim inp inn vout vrep v1 d1 vbn vbp
xstage1 vdd vss pd eq inp inn v1 d1 vbp hoylen_stage1
xstage2 vdd vss pd v1 v2 vbp hoylen_stage2
xstage3 vdd vss pd ab trim v2 vout vf vfrep lg vbn vbp hoylen_stage3
xabdrive vdd vss ab armed trim v2 lg vbn hoylen_abdrive
xreplica vdd vss trim v2 vrep vfrep vbn hoylen_replica
xcomp vdd vss pd ab v1 vout vf trim vbp hoylen_comp
.ends
