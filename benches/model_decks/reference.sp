* SUPPLY AND CONTROL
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

.include benches/antenna.inc

* RECEIVER
* codes held by the bench: DAC code 16 with the rounding unit on, so no empty bit leaves the comparator
* exactly balanced, and the squarer at mid-code, since a corner run has no mismatch
xrx pad clk ibias rst_n vdd 0 0 0 0 vdd vdd 0 0 0 0 0 0 0
+ rx_data dump bitclk rst_sync vdd 0 rx

.control
set wr_vecnames
set wr_singlescale
save bitclk xrx.strobe rst_sync xrx.outp xrx.outn
tran 0.2n 530n 0 1n
let strobe = v(xrx.strobe)
let cmp_p = v(xrx.outp)
let cmp_n = v(xrx.outn)
wrdata reference.txt bitclk strobe rst_sync cmp_p cmp_n
.endc
