comparator alone
xdut vdd 0 inp inn clk ib nb comp
.end
