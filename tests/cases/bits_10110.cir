* bit pattern 1 0 1 1 0 on DOUT at 32 kHz
vclk clk 0 pulse(0 1.2 0 10n 10n 15.605u 31.25u)
vd dout 0 pwl(0 0 0.2u 0 0.21u 1.2 31.45u 1.2 31.46u 0 62.7u 0 62.71u 1.2 125.2u 1.2 125.21u 0)
.control
set wr_singlescale
set wr_vecnames
tran 4u 156.25u 0 4u
wrdata bits_10110.txt v(dout) v(clk)
.endc
.end
