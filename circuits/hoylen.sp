.subckt hoylen vdd vss vref vfb vout clk en pd ab rdy code5 code4 code3 code2 code1 code0
xanalog vdd vss pd ab armed trim eq code5 code4 code3 code2 code1 code0 vref vfb vout cmp hoylen_analog
xsar vdd vss clk pd en ab cmp trim eq armed code5 code4 code3 code2 code1 code0 rdy hoylen_sar
.ends
