Goatrim disc_trip bench: the disc alone, DAC currents from ideal sources
* ith 120 nA and itrim 200 nA: the DAC currents at global code 12 and trim 16 (thresh bench, tt).
* trip_mv: sh_out below vref where disc rises, on a slow ramp (2 mV a microsecond from 20 mV below vref);
* hyst_mv: trip less the release on the ramp back; idd_ua: the disc's supply current at rest, ib_disc included.
vdd vdd 0 {vdd}
vref vref 0 {vdd/4}
vsh sh_out 0 PWL(0 {vdd/4-0.02} 1u {vdd/4-0.02} 16u {vdd/4-0.05} 17u {vdd/4-0.05} 32u {vdd/4-0.02})
ibd ib_disc 0 100n
cbd ib_disc 0 20f
ith vdd ith 120n
itr vdd itrim 200n
xdisc vdd 0 sh_out vref ith itrim disc ib_disc disc
.control
op
let tmp = -i(vdd)*1e6 - 0.32
echo "idd_ua = $&tmp"
tran 10n 32u
let vh = v(vdd)[0]/2
meas tran tr when v(disc)=vh rise=1
meas tran tf when v(disc)=vh fall=1
let trip = (0.02 + 0.03*(tr-1u)/15u)*1000
let rel = (0.05 - 0.03*(tf-17u)/15u)*1000
let hys = trip - rel
echo "trip_mv = $&trip"
echo "hyst_mv = $&hys"
.endc
.end
