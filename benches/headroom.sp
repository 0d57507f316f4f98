headroom: vds and vdsat of every ota device over two full-scale cycles
.option num_threads=1
.include ../build/readout.spice
.include lib/mems.spice
.include lib/loads.spice

vsup vsup 0 {vdd}
rsup vsup vdd 1
vbench vbench 0 {vdd}
iref vbench iref 1u

xmems inp inn 0 0 0 q mems x0=5u
xdut vdd 0 iref inp inn tapp tapn sinp sinn clk readout
xtap tapp tapn 0 tapload
xclk clk vdd 0 clkload

.control
set wr_singlescale
set wr_vecnames
* twelve digits: steps of under a nanosecond at the comparator's edges must
* still print as increasing times at 2.5 ms
option numdgt=12
set otas = ( xdut.xcsa.xota xdut.xhpf.xloop.xota.xcore xdut.xinteg.xloop.xbuf.xcore xdut.xinteg.xloop.xint.xcore )
set vlist = ( v(xdut.qp) v(xdut.qn) v(tapp) v(tapn) v(xdut.xinteg.bufp) v(xdut.xinteg.bufn) v(sinp) v(sinn) )
foreach o $otas
  foreach d xref xtail xinp xinn xtopp xtopn xcaspp xcaspn xbp xncp xpcp xnbp xcmt xcms xcmr
    set vlist = ( $vlist @m.{$o}.{$d}.msky130_fd_pr__pfet_01v8_lvt[vds] @m.{$o}.{$d}.msky130_fd_pr__pfet_01v8_lvt[vdsat] )
  end
  foreach d xsinkp1 xsinkp2 xsinkp3 xsinkp4 xsinkn1 xsinkn2 xsinkn3 xsinkn4 xtrimp1 xtrimp2 xtrimn1 xtrimn2 xbn xncn xpcn xnbn xcmd
    set vlist = ( $vlist @m.{$o}.{$d}.msky130_fd_pr__nfet_01v8[vds] @m.{$o}.{$d}.msky130_fd_pr__nfet_01v8[vdsat] )
  end
  foreach d xcasnp xcasnn
    set vlist = ( $vlist @m.{$o}.{$d}.msky130_fd_pr__nfet_01v8_lvt[vds] @m.{$o}.{$d}.msky130_fd_pr__nfet_01v8_lvt[vdsat] )
  end
end
save $vlist

* cycles 15 and 16, after the 10-cycle rise
tran 0.5u 2.8333m 2.5m 0.5u
wrdata headroom.dat $vlist
.endc
.end
