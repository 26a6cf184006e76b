trim_driver input threshold

vsup vdd 0 {vdd}
vss vss 0 0

vpin0 src0 0 dc 0
vpin2 src2 0 dc 0
rpin0 src0 trim0 1k
rpin2 src2 trim2 1k
rpin1 trim1 vss 1k

xdrv trim0 trim1 trim2 t0 t1 t2 vdd vss trim_driver

* gate load of the four cap_arrays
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
let vh = v(vdd)
let half = vh/2
set vh = $&vh
set half = $&half

* sweep the pulled-up pin
dc vpin0 0 $vh 1m
meas dc trip_up find v(trim0) when v(t0)=$half cross=1
let ratio_up = trip_up/$vh
let peak_up = -vecmin(i(vsup))*1e6
echo "threshold_bit0 = $&trip_up"
echo "threshold_ratio_bit0 = $&ratio_up"
echo "idd_peak_ua_bit0 = $&peak_up"

* sweep the pulled-down pin
dc vpin2 0 $vh 1m
meas dc trip_down find v(trim2) when v(t2)=$half cross=1
let ratio_down = trip_down/$vh
echo "threshold_bit2 = $&trip_down"
echo "threshold_ratio_bit2 = $&ratio_down"
.endc
.end
