* Trim bench body: squarer input terminated, product search, then test-current flip and rest codes

* SUPPLY, BIAS AND CONTROL
vdd vdd 0 {vdd}
ibias vdd ibias dc 20u
* 10 Gohm on every node finds the operating point at slow_cold (design notes, operating point at the cold corners)
.option rshunt=1e10
vclk clk_drive 0 pulse({vdd} 0 2n 80p 80p 5.92n 25n)
rclk clk_drive clk 50
vrst rst_drive 0 pwl(0 0 13n 0 13.1n {vdd})
rrst rst_drive rst_n 1k

* BLOCKS
* the squarer input is terminated as the tester does it, in the LNA's output resistance
rtermp inp 0 200
rtermn inn 0 200
xbias ibias ib_lna ib_sq ib_int ib_dac vcm vdd 0 bias
xcore inp inn outp outn sump sumn win_a win_b dump chop sq5 sq4 sq3 sq2 sq1 sq0 sqr vcm ib_sq ib_int vdd 0 core
xdac sump sumn d4 d3 d2 d1 d0 dac_round win_b ib_dac vdd 0 dac
xcmp outp outn strobe rst_sync rx_data done dump vdd 0 comparator
xphase clk rst_n hold_b dump win_a win_b chop strobe bitclk rst_sync vdd 0 phase
xd4 d4 code4 vdd 0 sg13g2_buf_1
xd3 d3 code3 vdd 0 sg13g2_buf_1
xd2 d2 code2 vdd 0 sg13g2_buf_1
xd1 d1 code1 vdd 0 sg13g2_buf_1
xd0 d0 code0 vdd 0 sg13g2_buf_1
xdr dac_round round vdd 0 sg13g2_buf_1
xs5 sq5 null5 vdd 0 sg13g2_buf_1
xs4 sq4 null4 vdd 0 sg13g2_buf_1
xs3 sq3 null3 vdd 0 sg13g2_buf_1
xs2 sq2 null2 vdd 0 sg13g2_buf_1
xs1 sq1 null1 vdd 0 sg13g2_buf_1
xs0 sq0 null0 vdd 0 sg13g2_buf_1
xsr sqr null_round vdd 0 sg13g2_buf_1
xhb hold_b hold vdd 0 sg13g2_buf_1

* TEST CURRENT
* 3.33 nA a code into sump and out of sumn in window B only, about 0.13 mV a code at the comparator input
btest sumn sump i='3.333n*(64*v(test6)+32*v(test5)+16*v(test4)+8*v(test3)+4*v(test2)+2*v(test1)+v(test0)-64*vdd)/vdd*v(win_b)/vdd'

* TRIM LOGIC AND TESTER
abridge_in [bitclk rst_sync rx_data dump] [dig_bitclk dig_rst dig_rx dig_dump] bridge_in
* one threshold, so the digital side never sees an unknown, which Verilog would take as a second rising edge
.model bridge_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
alogic [dig_bitclk dig_rst dig_rx dig_dump] [dig_c4 dig_c3 dig_c2 dig_c1 dig_c0 dig_round
+ dig_n5 dig_n4 dig_n3 dig_n2 dig_n1 dig_n0 dig_nr dig_hold dig_done dig_range
+ dig_t4 dig_t3 dig_t2 dig_t1 dig_t0 dig_x6 dig_x5 dig_x4 dig_x3 dig_x2 dig_x1 dig_x0] logic
abridge_out [dig_c4 dig_c3 dig_c2 dig_c1 dig_c0 dig_round
+ dig_n5 dig_n4 dig_n3 dig_n2 dig_n1 dig_n0 dig_nr dig_hold dig_done dig_range
+ dig_t4 dig_t3 dig_t2 dig_t1 dig_t0 dig_x6 dig_x5 dig_x4 dig_x3 dig_x2 dig_x1 dig_x0]
+ [code4 code3 code2 code1 code0 round null5 null4 null3 null2 null1 null0 null_round hold trim_done trim_range
+ trim_code4 trim_code3 trim_code2 trim_code1 trim_code0 test6 test5 test4 test3 test2 test1 test0] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
