Gielift model fit: clock driver delays, retiming of RUN and EN, and its supply charge
* The loads stand in for the pump core: three flying capacitors on PH1, two on PH2 and the
* stage-2 rail on PH1B. CLK rises at k + 0.1 us and falls at k + 0.6 us. RUN falls 300 ns into
* the PH1 of the fourth period and rises 100 ns ahead of a CLK fall; EN does the same later.

xdut vdd 0 clk en run ph1 ph2 ph1b gielift_clkgen
vdd vdd 0 {vdd}
vclk clk_drive 0 pulse(0 {vdd} 100n 2n 2n 498n 1u)
rclk clk_drive clk 50
vrun run_drive 0 pwl(0 {vdd} 3.4u {vdd} 3.405u 0 4.5u 0 4.505u {vdd})
rrun run_drive run 1k
ven en_drive 0 pwl(0 {vdd} 5.4u {vdd} 5.405u 0 6.5u 0 6.505u {vdd})
ren en_drive en 1k

cph1 ph1 0 30p
cph2 ph2 0 20p
cph1b ph1b 0 0.3p

* both latches hold a one, so the clock runs from the first edge
.ic v(xdut.run_store)=0 v(xdut.en_first)={vdd} v(xdut.en_second)={vdd} v(xdut.en_store3)=0

.control
save clk run en ph1 ph2 ph1b i(vdd)
tran 0.2n 9u 0 1n
write clkgen.raw
.endc
.end
