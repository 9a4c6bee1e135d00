* BIAS
ibias vdd ibias dc 20u
* 10 Gohm on every node finds the operating point at slow_cold (design notes, operating point at the cold corners)
.option rshunt=1e10

.include benches/antenna.inc

* RECEIVER
xrx pad clk ibias rst_n code4 code3 code2 code1 code0 round null5 null4 null3 null2 null1 null0 null_round hold
+ rx_data dump bitclk rst_sync vdd 0 rx

* TRIM LOGIC AND TESTER
abridge_in [bitclk rst_sync rx_data dump] [dig_bitclk dig_rst dig_rx dig_dump] bridge_in
* one threshold, so the digital side never sees an unknown, which Verilog would take as a second rising edge
.model bridge_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p
alogic [dig_bitclk dig_rst dig_rx dig_dump] [dig_c4 dig_c3 dig_c2 dig_c1 dig_c0 dig_round
+ dig_n5 dig_n4 dig_n3 dig_n2 dig_n1 dig_n0 dig_nr dig_hold dig_done dig_range dig_en
+ dig_t4 dig_t3 dig_t2 dig_t1 dig_t0 dig_h4 dig_h3 dig_h2 dig_h1 dig_h0] logic
abridge_out [dig_c4 dig_c3 dig_c2 dig_c1 dig_c0 dig_round
+ dig_n5 dig_n4 dig_n3 dig_n2 dig_n1 dig_n0 dig_nr dig_hold dig_done dig_range dig_en
+ dig_t4 dig_t3 dig_t2 dig_t1 dig_t0 dig_h4 dig_h3 dig_h2 dig_h1 dig_h0]
+ [code4 code3 code2 code1 code0 round null5 null4 null3 null2 null1 null0 null_round hold trim_done trim_range trim_en
+ trim_code4 trim_code3 trim_code2 trim_code1 trim_code0 thr_code4 thr_code3 thr_code2 thr_code1 thr_code0] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
