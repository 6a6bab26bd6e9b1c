* Network, trim banks and order capacitors on the op-amp's pins, as cf_filter wires them
xnet inp inn ap an mp mn sump sumn outp outn cmref bw vdd 0 cf_rcnet
xc1bank ap an t0 t1 t2 vdd 0 cf_c1bank
xc2bankp sump outn t0 t1 t2 vdd 0 cf_c2bank
xc2bankn sumn outp t0 t1 t2 vdd 0 cf_c2bank
xorder mp mn ap an sump sumn outp outn cmref order t0 t1 t2 vdd 0 cf_order
