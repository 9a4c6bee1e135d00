* SUPPLY, BIAS AND CONTROL
vdd vdd 0 {vdd}
ibias vdd ibias dc 20u
* 10 Gohm on every node finds the operating point at slow_cold (design notes, operating point at the cold corners)
.option rshunt=1e10
* trtol 1, as ngspice sets in the decks with the logic, steps through DUMP's slow edge (design notes, time step at DUMP's falling edge)
.option trtol=1
vclk clk_drive 0 pulse({vdd} 0 2n 80p 80p 5.92n 25n)
rclk clk_drive clk 50
vrst rst_drive 0 pwl(0 0 13n 0 13.1n {vdd})
rrst rst_drive rst_n 1k

* CODE DRIVERS
* DAC code 16 with the rounding unit on, so no empty bit leaves the comparator exactly balanced; the model bench
* writes the code sources into integrator_stim.inc
xd4 d4 code4_drive vdd 0 sg13g2_buf_1
xd3 d3 code3_drive vdd 0 sg13g2_buf_1
xd2 d2 code2_drive vdd 0 sg13g2_buf_1
xd1 d1 code1_drive vdd 0 sg13g2_buf_1
xd0 d0 code0_drive vdd 0 sg13g2_buf_1
xdr dac_round vdd vdd 0 sg13g2_buf_1

* BLOCKS
* the squarer and the integrator wired as in the drawn core, so the squarer's own output impedance stands
* beside the bench current
xbias ibias ib_lna ib_sq ib_int ib_dac vcm vdd 0 bias
rtermp inp 0 200
rtermn inn 0 200
xsq inp inn sqp sqn vdd 0 0 0 0 0 0 vcm ib_sq vdd 0 squarer
xint sqp sqn outp outn sump sumn win_a win_b dump chop vcm ib_int vdd 0 integrator
xdac sump sumn d4 d3 d2 d1 d0 dac_round win_b ib_dac vdd 0 dac
xcmp outp outn strobe rst_sync rx_data done dump vdd 0 comparator
xphase clk rst_n 0 dump win_a win_b chop strobe bitclk rst_sync vdd 0 phase

* WIRE LOADS
xw1 sqp 0 cparasitic c=8f
xw2 sqn 0 cparasitic c=8f
xw3 outp 0 cparasitic c=10f
xw4 outn 0 cparasitic c=10f
xw5 sump 0 cparasitic c=5f
xw6 sumn 0 cparasitic c=5f
xw7 vcm 0 cparasitic c=20f

.control
set wr_vecnames
set wr_singlescale
save bitclk strobe rst_sync outp outn
tran 0.2n 480n 0 1n
let cmp_p = v(outp)
let cmp_n = v(outn)
wrdata integrator.txt bitclk strobe rst_sync cmp_p cmp_n
.endc
