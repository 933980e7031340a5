.param release=6e-10
.param tstop=2.052077254420175e-08
.param tmax=2.5898347506852056e-11
.param ref_first=6e-10
.param ref_period=2e-08
.param hold_fall=9.999999999999996e-11
.param hold_rise=2.152077254420175e-08
.param code1=0
.param code2=128
.param start2=8.74114250594586e-09
.param code3=255
.param start3=1.4955865055396906e-08
.param code4=255
.param start4=2.352077254420175e-08
.param code5=255
.param start5=2.452077254420175e-08
.param code6=255
.param start6=2.552077254420175e-08
.param code7=255
.param start7=2.652077254420175e-08
.param stages=5
.param rings=5
