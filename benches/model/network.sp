model bench: resistors and capacitors of cf_rcnet, cf_order and the trim banks, half-circuit values
.include setup.spice
.include mode.spice
.include trim.spice
vsup vdd 0 {vdd}
.csparam mode_fc={2e6/(1+bw)} network_first={code} network_last={last_code}

* trim pins at code 0 and at the code under test
.param codea=0
.param bita0={codea - 2*floor(codea/2)} bita1={floor(codea/2) - 2*floor(codea/4)} bita2={floor(codea/4)}
.param bitb0={code - 2*floor(code/2)} bitb1={floor(code/2) - 2*floor(code/4)} bitb2={floor(code/4)}
vta0 ta0 0 {vdd*bita0}
vta1 ta1 0 {vdd*bita1}
vta2 ta2 0 {vdd*bita2}
vtb0 tb0 0 {vdd*bitb0}
vtb1 tb1 0 {vdd*bitb1}
vtb2 tb2 0 {vdd*bitb2}

* mode pins: the mode's bw, each bw, each order
vbwmode bwmode 0 {vdd*bw}
vbw0 bw0 0 0
vbw1 bw1 0 {vdd}
vorder0 order0 0 0
vorder1 order1 0 {vdd}
vordermode ordermode 0 {vdd*order}

* Every port held at 0.45 V, and one pair of them driven in antiphase by
* ac 0.5: the inputs (di), node M (dm), node A (da) or the summing nodes (ds).
* A resistor reads from the current into the held port at its far end, a
* capacitor to ground or to the other half from the current out of the driven
* port, and C2 from the current into the far output.
.subckt ports t0 t1 t2 bw order vdd di=0 dm=0 da=0 ds=0
xnet inp inn ap an mp mn sump sumn outp outn cmref bw vdd 0 cf_rcnet
xc1bank ap an t0 t1 t2 vdd 0 cf_c1bank
xc2bankp sump outn t0 t1 t2 vdd 0 cf_c2bank
xc2bankn sumn outp t0 t1 t2 vdd 0 cf_c2bank
xorder mp mn ap an sump sumn outp outn cmref order t0 t1 t2 vdd 0 cf_order
vinp inp 0 dc 0.45 ac {0.5*di}
vinn inn 0 dc 0.45 ac {-0.5*di}
vmp mp 0 dc 0.45 ac {0.5*dm}
vmn mn 0 dc 0.45 ac {-0.5*dm}
vap ap 0 dc 0.45 ac {0.5*da}
van an 0 dc 0.45 ac {-0.5*da}
vsump sump 0 dc 0.45 ac {0.5*ds}
vsumn sumn 0 dc 0.45 ac {-0.5*ds}
voutp outp 0 0.45
voutn outn 0 0.45
vcmref cmref 0 0.45
.ends ports

* resistors of each bw, at the code under test and the mode's order
xinputs0 tb0 tb1 tb2 bw0 ordermode vdd ports di=1
xnodea0 tb0 tb1 tb2 bw0 ordermode vdd ports da=1
xinputs1 tb0 tb1 tb2 bw1 ordermode vdd ports di=1
xnodea1 tb0 tb1 tb2 bw1 ordermode vdd ports da=1

* Capacitors of the mode's bw in each order, named by the node driven, the
* order, and code 0 (0) or the code under test (1)
xa00 ta0 ta1 ta2 bwmode order0 vdd ports da=1
xa01 tb0 tb1 tb2 bwmode order0 vdd ports da=1
xa10 ta0 ta1 ta2 bwmode order1 vdd ports da=1
xa11 tb0 tb1 tb2 bwmode order1 vdd ports da=1
xs00 ta0 ta1 ta2 bwmode order0 vdd ports ds=1
xs01 tb0 tb1 tb2 bwmode order0 vdd ports ds=1
xs10 ta0 ta1 ta2 bwmode order1 vdd ports ds=1
xs11 tb0 tb1 tb2 bwmode order1 vdd ports ds=1
xm10 ta0 ta1 ta2 bwmode order1 vdd ports dm=1
xm11 tb0 tb1 tb2 bwmode order1 vdd ports dm=1

.control
set num_threads=1

* Codes code to last_code, each in its own block after its network_code line.
* The bench asks for one code and the model sweep for all. The trim sources
* are altered in place, because a reset parses the kit's models again.
let network_vdd = @vsup[dc]
set network_code = $&network_first
set network_stop = $&network_last
while $network_code <= $network_stop
  let network_bit0 = network_vdd * ($network_code - 2 * floor($network_code / 2))
  let network_bit1 = network_vdd * (floor($network_code / 2) - 2 * floor($network_code / 4))
  let network_bit2 = network_vdd * floor($network_code / 4)
  alter vtb0 dc = $&network_bit0
  alter vtb1 dc = $&network_bit1
  alter vtb2 dc = $&network_bit2
  echo network_code = $network_code

  * One analysis gives the resistors at 10 Hz (point 0) and the capacitors at
  * the mode's cutoff (point 2), because each ac command solves the operating
  * point again. ngspice's lin sweep of two points stops after the first.
  ac lin 3 10 $&mode_fc

  * resistors, both halves
  foreach band 0 1
    if $band = 0
      set suffix = ""
    else
      set suffix = "_bw"
    end
    let r1ap = 0.5 / real(i(v.xinputs{$band}.vmp)[0])
    let r1an = -0.5 / real(i(v.xinputs{$band}.vmn)[0])
    let r1bp = 0.5 / real(i(v.xnodea{$band}.vmp)[0])
    let r1bn = -0.5 / real(i(v.xnodea{$band}.vmn)[0])
    let r2p = 0.5 / real(i(v.xnodea{$band}.voutn)[0])
    let r2n = -0.5 / real(i(v.xnodea{$band}.voutp)[0])
    let r3p = 0.5 / real(i(v.xnodea{$band}.vsump)[0])
    let r3n = -0.5 / real(i(v.xnodea{$band}.vsumn)[0])
    echo r1ap{$suffix}_ohm = $&r1ap
    echo r1an{$suffix}_ohm = $&r1an
    echo r1bp{$suffix}_ohm = $&r1bp
    echo r1bn{$suffix}_ohm = $&r1bn
    echo r2p{$suffix}_ohm = $&r2p
    echo r2n{$suffix}_ohm = $&r2n
    echo r3p{$suffix}_ohm = $&r3p
    echo r3n{$suffix}_ohm = $&r3n
  end

  * input load to cmref, the current out of each input less that into M
  let rcmp = 0.5 / real(-i(v.xinputs0.vinp)[0] - i(v.xinputs0.vmp)[0])
  let rcmn = -0.5 / real(-i(v.xinputs0.vinn)[0] - i(v.xinputs0.vmn)[0])
  echo rcmp_ohm = $&rcmp
  echo rcmn_ohm = $&rcmn

  * capacitors at the mode's cutoff, half circuit
  let scale = 1e12 / (2 * pi * real(frequency[2]) * 0.5)
  foreach order 0 1
    foreach point 0 1
      if $point = 0
        set at = code0
      else
        set at = code
      end
      let c1 = -imag(i(v.xa{$order}{$point}.vap)[2]) * scale
      let c2 = imag(i(v.xs{$order}{$point}.voutn)[2]) * scale
      let csum = -imag(i(v.xs{$order}{$point}.vsump)[2]) * scale - c2
      echo c1_order{$order}_{$at}_pf = $&c1
      echo c2_order{$order}_{$at}_pf = $&c2
      echo csum_order{$order}_{$at}_pf = $&csum
    end
  end
  let c3a = -imag(i(v.xm10.vmp)[2]) * scale
  let c3b = -imag(i(v.xm11.vmp)[2]) * scale
  echo c3_order1_code0_pf = $&c3a
  echo c3_order1_code_pf = $&c3b

  let network_next = $network_code + 1
  set network_code = $&network_next
end
.endc
.end
