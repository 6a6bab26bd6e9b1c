* cf_filter: Rauch section around cf_opamp, with the trim banks and the order capacitors

.subckt cf_filter vdd vss inp inn outp outn iref en cmrst t0 t1 t2 bw order
xnet inp inn ap an mp mn sump sumn outp outn cmref bw vdd vss cf_rcnet
xc1bank ap an t0 t1 t2 vdd vss cf_c1bank
xc2bankp sump outn t0 t1 t2 vdd vss cf_c2bank
xc2bankn sumn outp t0 t1 t2 vdd vss cf_c2bank
xorder mp mn ap an sump sumn outp outn cmref order t0 t1 t2 vdd vss cf_order
xamp vdd vss sump sumn outp outn outp outn cmref stage1cm stage1cm iref en cmrst cf_opamp

* estimated wire loads
cwap ap vss 20f
cwan an vss 20f
cwmp mp vss 20f
cwmn mn vss 20f
cwsp sump vss 10f
cwsn sumn vss 10f
cwop outp vss 25f
cwon outn vss 25f
cwcm cmref vss 10f
.ends cf_filter
