* cruisefilter: macro top

.subckt cruisefilter vdd vss inp inn outp outn iref en clk trim0 trim1 trim2 ready
xseq clk en trim0 trim1 trim2 enable cmrst ready code0 code1 code2 vdd vss cf_seq
xfilter vdd vss inp inn outp outn iref enable cmrst code0 code1 code2 cf_filter

* estimated wire loads
cwen enable vss 15f
cwrst cmrst vss 15f
cwc0 code0 vss 15f
cwc1 code1 vss 15f
cwc2 code2 vss 15f
.ends cruisefilter
