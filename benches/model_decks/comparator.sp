* SUPPLY AND INPUT
* 0.5 mV differential at the integrator's output common mode
vdd vdd 0 {vdd}
vinp inp 0 {cm + 0.25m}
vinn inn 0 {cm - 0.25m}
vrun run_drive 0 pwl(0 0 2n 0 2.05n {vdd})
vstrobe strobe_drive 0 pwl(0 0 6n 0 6.05n {vdd} 16n {vdd} 16.05n 0)
xbrun run run_drive vdd 0 sg13g2_buf_2
xbstrobe strobe strobe_drive vdd 0 sg13g2_buf_4

* COMPARATOR
xcmp inp inn strobe run rx_data done dump vdd 0 comparator
xw1 strobe 0 cparasitic c=15f

.control
set wr_vecnames
set wr_singlescale
save vdd strobe xcmp.dp xcmp.dn done
tran 0.01n 14n 0 0.01n
let half = 0.5*v(vdd)[0]
meas tran strobe_at when v(strobe)=$&half rise=1
meas tran drains_at when v(xcmp.dp)=$&half fall=1 from=6n
meas tran done_at when v(done)=$&half rise=1 from=6n
let integration_ns = 1e9*(drains_at - strobe_at)
let decision_ns = 1e9*(done_at - strobe_at)
print integration_ns decision_ns
.endc
