trim_driver truth table and supply current

.param rpin=1k

* supply ramp
vsup vdd 0 pwl(0 0 10u {vdd})
vss vss 0 0
vhigh high 0 {vdd}

* pins through a board source impedance
vpin0 src0 0 dc 0
vpin1 src1 0 dc 0
vpin2 src2 0 dc 0
rpin0 src0 trim0 {rpin}
rpin1 src1 trim1 {rpin}
rpin2 src2 trim2 {rpin}

xdrv trim0 trim1 trim2 t0 t1 t2 vdd vss trim_driver

* the four cap_arrays of the channel load every gate line
vcm cm 0 1.5
rp1 p1 cm 100k
rn1 n1 cm 100k
rp2 p2 cm 100k
rn2 n2 cm 100k
rp3 p3 cm 100k
rn3 n3 cm 100k
rp4 p4 cm 100k
rn4 n4 cm 100k
xc1 p1 n1 t0 t1 t2 vss cap_array cfix=20.01p
xc2 p2 n2 t0 t1 t2 vss cap_array cfix=11.70p
xc3 p3 n3 t0 t1 t2 vss cap_array cfix=8.31p
xc4 p4 n4 t0 t1 t2 vss cap_array cfix=28.25p

.option method=gear reltol=1e-4

.control
set num_threads=1
op
let vh = v(high)
set vh = $&vh

* run floating, high and low pins from a supply ramp
foreach state 0 1 2
  if $state = 0
    set name = float
    alter rpin0 = 1e15
    alter rpin1 = 1e15
    alter rpin2 = 1e15
  else
    alter rpin0 = 1k
    alter rpin1 = 1k
    alter rpin2 = 1k
  end
  if $state = 1
    set name = high
    alter vpin0 dc = $vh
    alter vpin1 dc = $vh
    alter vpin2 dc = $vh
  end
  if $state = 2
    set name = low
    alter vpin0 dc = 0
    alter vpin1 dc = 0
    alter vpin2 dc = 0
  end
  tran 0.1u 60u
  meas tran t0_$name find v(t0) at=60u
  meas tran t1_$name find v(t1) at=60u
  meas tran t2_$name find v(t2) at=60u
  meas tran isup_$name avg i(vsup) from=40u to=60u
  meas tran ipin0_$name avg i(vpin0) from=40u to=60u
  meas tran ipin2_$name avg i(vpin2) from=40u to=60u
  let idd = -isup_$name*1e9
  let ip0 = -ipin0_$name*1e9
  let ip2 = -ipin2_$name*1e9
  echo "idd_na_$name = $&idd"
  echo "ipin0_na_$name = $&ip0"
  echo "ipin2_na_$name = $&ip2"
end
.endc
.end
