* cf_filter: Rauch biquad around cf_opamp, with both trim banks

.subckt cf_filter vdd vss inp inn outp outn iref en cmrst t0 t1 t2
xnet inp inn ap an sump sumn outp outn cmref vss cf_rcnet
xc1bank ap an t0 t1 t2 vdd vss cf_c1bank
xc2bankp sump outn t0 t1 t2 vdd vss cf_c2bank
xc2bankn sumn outp t0 t1 t2 vdd vss cf_c2bank
xamp vdd vss sump sumn outp outn outp outn cmref stage1cm stage1cm iref en cmrst cf_opamp

* estimated wire loads
cwap ap vss 20f
cwan an vss 20f
cwsp sump vss 10f
cwsn sumn vss 10f
cwop outp vss 25f
cwon outn vss 25f
cwcm cmref vss 10f
.ends cf_filter
