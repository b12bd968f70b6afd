* energy branches of ossamux
* ----------------------------------------------------------------------------
* energy_branches.sp    Supply energy of one select change by branch
* ----------------------------------------------------------------------------

* The netlist is a copy of ossamux in which every device of gate_driver and
* tg_switch that touches vdd takes it through an ammeter of its branch, and
* the body switches reach their nets through ammeters of their own.
xdut in0 in1 in2 in3 in4 in5 in6 in7 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ out vdd vss ossamux

* supplies
vsupply  vdd  0  {vdd}
vground  vss  0  0

* inputs at mid-rail
vin0  in0  0  0.9
vin1  in1  0  0.9
vin2  in2  0  0.9
vin3  in3  0  0.9
vin4  in4  0  0.9
vin5  in5  0  0.9
vin6  in6  0  0.9
vin7  in7  0  0.9

* from channel 0 to channel 1, with the edges of the energy bench
vfall  sel0  0  pwl(0 {vdd} 2n {vdd} 2.2n 0)
vrise  sel1  0  pwl(0 0 3n 0 3.2n {vdd} 24n {vdd} )
vsel2  sel2  0  0
vsel3  sel3  0  0
vsel4  sel4  0  0
vsel5  sel5  0  0
vsel6  sel6  0  0
vsel7  sel7  0  0

.control
set num_threads=1
let half = @vsupply[dc] / 2
tran 10p 24n 0 20p

* the window of the energy bench
meas tran falling when v(sel0)=$&half fall=1
meas tran rising when v(sel1)=$&half rise=1
let start = falling - 1e-9
let stop  = rising + 20e-9

* whole supply
let power = -v(vdd) * i(vsupply)
meas tran drawn integ power from=$&start to=$&stop
let e_total_pj = drawn * 1e12

* each supply branch, summed over the channels
foreach branch phases body_phases delay
  let current = 0 * time
  foreach channel 0 1 2 3 4 5 6 7
    let current = current + i(v.xdut.xmux.xch{$channel}.xdriver.vbranch_{$branch})
  end
  let power = v(vdd) * current
  meas tran drawn integ power from=$&start to=$&stop
  let e_{$branch}_pj = drawn * 1e12
end
foreach branch wells fixed
  let current = 0 * time
  foreach channel 0 1 2 3 4 5 6 7
    let current = current + i(v.xdut.xmux.xch{$channel}.xswitch.vbranch_{$branch})
  end
  let power = v(vdd) * current
  meas tran drawn integ power from=$&start to=$&stop
  let e_{$branch}_pj = drawn * 1e12
end

* charge into the switched wells through the body switches: from the pins
* into the new channel's wells, and from the rails into the old channel's.
* The pfet rail switch is the wells branch.
foreach meter ntie ptie nrail
  meas tran moved integ i(v.xdut.xmux.xch1.xswitch.vmeter_{$meter}) from=$&start to=$&stop
  let q_new_{$meter}_fc = moved * 1e15
  meas tran moved integ i(v.xdut.xmux.xch0.xswitch.vmeter_{$meter}) from=$&start to=$&stop
  let q_old_{$meter}_fc = moved * 1e15
end
meas tran moved integ i(v.xdut.xmux.xch1.xswitch.vbranch_wells) from=$&start to=$&stop
let q_new_prail_fc = moved * 1e15
meas tran moved integ i(v.xdut.xmux.xch0.xswitch.vbranch_wells) from=$&start to=$&stop
let q_old_prail_fc = moved * 1e15

print e_total_pj
print e_phases_pj
print e_body_phases_pj
print e_delay_pj
print e_wells_pj
print e_fixed_pj
print q_new_ntie_fc
print q_new_ptie_fc
print q_new_nrail_fc
print q_new_prail_fc
print q_old_ntie_fc
print q_old_ptie_fc
print q_old_nrail_fc
print q_old_prail_fc
.endc
.end
