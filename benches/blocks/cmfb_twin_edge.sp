cmfb_twin bw edges while running, codes 0 and 7

* node with two 8-unit cells, their switched twins and the twin amplifier
* Keep biquad_1's C1 array itself on the node. When the node falls, the off trim switches'
* junctions conduct and put the trim units on the node, which ideal caps would miss.
.subckt node_edge vdd ent enlb code=0
xcore vbn vcmref vcas vclamp vdd 0 bias_core
vcm vcm 0 1.5
vin in 0 1.5
vtrim trim 0 {code*vdd}
xa in in np nn gate vbn vclamp vdd 0 gm_cell units=8 re=3390
xb in in np nn gate vbn vclamp vdd 0 gm_cell units=8 re=3390
xta in in np nn gate vbn vclamp ent enlb vdd 0 gm_twin units=8 re=3390
xtb in in np nn gate vbn vclamp ent enlb vdd 0 gm_twin units=8 re=3390
xcm np nn vcm vbn gate ent enlb vdd 0 cmfb_twin
xc np nn trim trim trim 0 cap_array cfix=20.01p
cp np 0 40f
cn nn 0 40f
.nodeset v(np)=1.5 v(nn)=1.5 v(gate)=1.3
.ends node_edge

vdd vdd 0 {vdd}

* Order the enables as the driver does: the tails come on before the loads and the loads go off
* before the tails, each edge 10 ns long through 1 kOhm. The node slews at about 20 mV/ns at
* code 0 while only one half of a twin is on, so the skew between the two edges is kept short.
.param skew=10n
vtail tail_src 0 pwl(0 0 2u 0 2.01u {vdd} {32u+skew} {vdd} {32.01u+skew} 0)
vload load_src 0 pwl(0 {vdd} {2u+skew} {vdd} {2.01u+skew} 0 32u 0 32.01u {vdd})
rtail tail_src ent 1k
rload load_src enlb 1k

xzero vdd ent enlb node_edge code=0
xseven vdd ent enlb node_edge code=1

.option rshunt=1e12
.control
set num_threads=1
set nodes = ( zero seven )
set cells = ( xa xb xta xtb )
save ent enlb
foreach n $nodes
  save x{$n}.np x{$n}.nn x{$n}.gate x{$n}.vbn
  foreach c $cells
    save x{$n}.{$c}.ep x{$n}.{$c}.en
  end
end

echo "cmfb_twin_edge: bw rises at 2 us and falls at 32 us"
tran 2n 62u

* report the node common mode around each edge
foreach n $nodes
  echo "cmfb_twin_edge: node at code $n"
  let cm_{$n} = (v(x{$n}.np)+v(x{$n}.nn))/2
  meas tran cm_low_{$n} avg cm_{$n} from=1.5u to=2u
  meas tran cm_top_rise_{$n} max cm_{$n} from=2u to=32u
  meas tran cm_bottom_rise_{$n} min cm_{$n} from=2u to=32u
  meas tran cm_high_{$n} avg cm_{$n} from=31.5u to=32u
  meas tran cm_top_fall_{$n} max cm_{$n} from=32u to=62u
  meas tran cm_bottom_fall_{$n} min cm_{$n} from=32u to=62u
  meas tran cm_end_{$n} avg cm_{$n} from=61.5u to=62u
  let rise_up_mv_{$n} = 1e3*(cm_top_rise_{$n}-cm_low_{$n})
  let rise_down_mv_{$n} = 1e3*(cm_low_{$n}-cm_bottom_rise_{$n})
  let fall_up_mv_{$n} = 1e3*(cm_top_fall_{$n}-cm_high_{$n})
  let fall_down_mv_{$n} = 1e3*(cm_high_{$n}-cm_bottom_fall_{$n})
  print cm_low_{$n} cm_high_{$n} cm_end_{$n} rise_up_mv_{$n} rise_down_mv_{$n} fall_up_mv_{$n} fall_down_mv_{$n}

  * time the return within 5 mV of the settled level after each edge
  let err_rise_{$n} = abs(cm_{$n}-cm_high_{$n})
  let err_fall_{$n} = abs(cm_{$n}-cm_end_{$n})
  meas tran rise_settle_{$n} when err_rise_{$n}=5m fall=last from=2u to=32u
  meas tran fall_settle_{$n} when err_fall_{$n}=5m fall=last from=32u to=62u
  let rise_settle_us_{$n} = 1e6*(rise_settle_{$n}-2u)
  let fall_settle_us_{$n} = 1e6*(fall_settle_{$n}-32u)
  print rise_settle_us_{$n} fall_settle_us_{$n}

  * follow the load gates and the tail bias
  meas tran gate_low_{$n} avg v(x{$n}.gate) from=1.5u to=2u
  meas tran gate_top_{$n} max v(x{$n}.gate) from=2u to=62u
  meas tran gate_bottom_{$n} min v(x{$n}.gate) from=2u to=62u
  meas tran vbn_low_{$n} avg v(x{$n}.vbn) from=1.5u to=2u
  meas tran vbn_bottom_{$n} min v(x{$n}.vbn) from=2u to=62u
  let vbn_dip_mv_{$n} = 1e3*(vbn_low_{$n}-vbn_bottom_{$n})
  print gate_low_{$n} gate_top_{$n} gate_bottom_{$n} vbn_dip_mv_{$n}

  * take the largest VCE of every npn13G2 on the node
  * Build the maximum from abs, because the ternary operator of the control language returned
  * the wrong branch here.
  let vce_max_{$n} = 0
  foreach c $cells
    let vce_p = v(x{$n}.nn)-v(x{$n}.{$c}.ep)
    let vce_n = v(x{$n}.np)-v(x{$n}.{$c}.en)
    let vce_cell = (vecmax(vce_p)+vecmax(vce_n)+abs(vecmax(vce_p)-vecmax(vce_n)))/2
    let vce_max_{$n} = (vce_cell+vce_max_{$n}+abs(vce_cell-vce_max_{$n}))/2
  end
  print vce_max_{$n}
end
.endc
.end
