* Receiver analog top, RF_IN to RX_DATA
.subckt rx rf_in clk ibias rst_n code4 code3 code2 code1 code0 round null5 null4 null3 null2 null1 null0 null_round
+ hold rx_data dump bitclk rst_sync vdd vss
xbias ibias ib_lna ib_sq ib_int ib_dac vcm vdd vss bias
xlna rf_in lnap lnan ib_lna vdd vss lna
xcore lnap lnan outp outn sump sumn win_a win_b dump chop sq5 sq4 sq3 sq2 sq1 sq0 sqr vcm ib_sq ib_int vdd vss core
xdac sump sumn d4 d3 d2 d1 d0 dac_round win_b ib_dac vdd vss dac
xcmp outp outn strobe rst_sync rx_data done dump vdd vss comparator
xphase clk rst_n hold_b dump win_a win_b chop strobe bitclk rst_sync vdd vss phase

* CODE DRIVERS
* the trim logic's output cells, so the DAC, the squarer trim and the phase block see real edges
xd4 d4 code4 vdd vss sg13g2_buf_1
xd3 d3 code3 vdd vss sg13g2_buf_1
xd2 d2 code2 vdd vss sg13g2_buf_1
xd1 d1 code1 vdd vss sg13g2_buf_1
xd0 d0 code0 vdd vss sg13g2_buf_1
xdr dac_round round vdd vss sg13g2_buf_1
xs5 sq5 null5 vdd vss sg13g2_buf_1
xs4 sq4 null4 vdd vss sg13g2_buf_1
xs3 sq3 null3 vdd vss sg13g2_buf_1
xs2 sq2 null2 vdd vss sg13g2_buf_1
xs1 sq1 null1 vdd vss sg13g2_buf_1
xs0 sq0 null0 vdd vss sg13g2_buf_1
xsr sqr null_round vdd vss sg13g2_buf_1
xhb hold_b hold vdd vss sg13g2_buf_1

* WIRE LOADS
xw1 lnap vss cparasitic c=10f
xw2 lnan vss cparasitic c=10f
xw3 outp vss cparasitic c=10f
xw4 outn vss cparasitic c=10f
xw5 sump vss cparasitic c=5f
xw6 sumn vss cparasitic c=5f
xw7 vcm vss cparasitic c=20f
.ends rx
