.subckt hoylen_analog vdd vss pd ab armed trim eq b5 b4 b3 b2 b1 b0 vref vfb vout cmp
xbias vdd vss pd vbn vbp hoylen_bias
xinswitch vdd vss vref vfb inn trim hoylen_inswitch
xcore vdd vss pd ab armed eq trim vref inn vout vrep v1 d1 vbn vbp hoylen_core
xtrimdac vdd vss pd trim vbp b5 b4 b3 b2 b1 b0 v1 d1 hoylen_trimdac
xdecide vdd vss vrep vref trim vbn cmp hoylen_decide
.ends
