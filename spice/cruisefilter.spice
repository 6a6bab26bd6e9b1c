* cruisefilter: macro top

.subckt cruisefilter vdd vss inp inn outp outn iref en clk trim0 trim1 trim2 bw order ready
xseq clk en trim0 trim1 trim2 bw order enable cmrst ready code0 code1 code2 bw_held order_held vdd vss cf_seq
xfilter vdd vss inp inn outp outn iref enable cmrst code0 code1 code2 bw_held order_held cf_filter

* estimated wire loads
cwen enable vss 15f
cwrst cmrst vss 15f
cwc0 code0 vss 15f
cwc1 code1 vss 15f
cwc2 code2 vss 15f
cwbw bw_held vss 15f
cword order_held vss 15f
.ends cruisefilter
