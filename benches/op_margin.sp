* op_margin: saturation margin of every channel transistor at both input ends
*==============================================================================
* op_margin.sp    Device operating points at vin 0.15 and 0.70 V
*==============================================================================
.param vdd=1.8
.include spice/capnull_core.spice
.include spice/capnull.spice
.include benches/adc_load.spice

* Supply, input and load
vsup vdd 0 {vdd}
vsrc src 0 dc 0.15
rsrc src vin 10k                                               $ rail divider
xdut vdd 0 vdd vin vout ready capnull
xadc vdd 0 vout adc_load

.control
set num_threads=1
foreach level 0.15 0.70
  alter vsrc dc = $level
  op
  let output = v(vout)
  let error = v(vout) - 2*$level

  * The window only tells a running channel from a stuck one. The output error
  * itself is printed by the post script.
  if abs(error) > 0.1
    echo "op_margin: operating point not reached at vin $level V"
    quit 1
  end
  echo "op_margin: vin = $level" >> devices.txt
  echo "op_margin: vout = $&output" >> devices.txt

*------------------------------------------------------------------------------
* Probes
*------------------------------------------------------------------------------
* Typed out by "python3 benches/op_margin.py --probes" from this deck and the
* channel's spice files, one line for every fet under xdut. A test compares
* them with the netlist, and the post script fails on any device left out.

print @m.xdut.xbias.xenn.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xenn.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xbias.xenn.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xbias.xenn.msky130_fd_pr__nfet_01v8[id] >> devices.txt
print @m.xdut.xbias.xenp.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xbias.xenp.msky130_fd_pr__pfet_01v8[vgs] @m.xdut.xbias.xenp.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xbias.xenp.msky130_fd_pr__pfet_01v8[id] >> devices.txt
print @m.xdut.xbias.xkickoff.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xkickoff.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xbias.xkickoff.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xbias.xkickoff.msky130_fd_pr__nfet_01v8[id] >> devices.txt
print @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xbias.xm1.msky130_fd_pr__nfet_01v8[id] >> devices.txt
print @m.xdut.xbias.xm10.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xm10.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xbias.xm10.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xbias.xm10.msky130_fd_pr__nfet_01v8[id] >> devices.txt
print @m.xdut.xbias.xm11.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xbias.xm11.msky130_fd_pr__pfet_01v8[vgs] @m.xdut.xbias.xm11.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xbias.xm11.msky130_fd_pr__pfet_01v8[id] >> devices.txt
print @m.xdut.xbias.xm12.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xm12.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xbias.xm12.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xbias.xm12.msky130_fd_pr__nfet_01v8[id] >> devices.txt
print @m.xdut.xbias.xm2a.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xm2a.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xbias.xm2a.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xbias.xm2a.msky130_fd_pr__nfet_01v8[id] >> devices.txt
print @m.xdut.xbias.xm2b.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xm2b.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xbias.xm2b.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xbias.xm2b.msky130_fd_pr__nfet_01v8[id] >> devices.txt
print @m.xdut.xbias.xm2c.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xm2c.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xbias.xm2c.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xbias.xm2c.msky130_fd_pr__nfet_01v8[id] >> devices.txt
print @m.xdut.xbias.xm2ca.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xm2ca.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xbias.xm2ca.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xbias.xm2ca.msky130_fd_pr__nfet_01v8[id] >> devices.txt
print @m.xdut.xbias.xm2cb.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xm2cb.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xbias.xm2cb.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xbias.xm2cb.msky130_fd_pr__nfet_01v8[id] >> devices.txt
print @m.xdut.xbias.xm2cc.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xm2cc.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xbias.xm2cc.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xbias.xm2cc.msky130_fd_pr__nfet_01v8[id] >> devices.txt
print @m.xdut.xbias.xm2cd.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xm2cd.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xbias.xm2cd.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xbias.xm2cd.msky130_fd_pr__nfet_01v8[id] >> devices.txt
print @m.xdut.xbias.xm2d.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xm2d.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xbias.xm2d.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xbias.xm2d.msky130_fd_pr__nfet_01v8[id] >> devices.txt
print @m.xdut.xbias.xm2e.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xm2e.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xbias.xm2e.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xbias.xm2e.msky130_fd_pr__nfet_01v8[id] >> devices.txt
print @m.xdut.xbias.xm2f.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xm2f.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xbias.xm2f.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xbias.xm2f.msky130_fd_pr__nfet_01v8[id] >> devices.txt
print @m.xdut.xbias.xm2g.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xm2g.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xbias.xm2g.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xbias.xm2g.msky130_fd_pr__nfet_01v8[id] >> devices.txt
print @m.xdut.xbias.xm2h.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xm2h.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xbias.xm2h.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xbias.xm2h.msky130_fd_pr__nfet_01v8[id] >> devices.txt
print @m.xdut.xbias.xm3.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xbias.xm3.msky130_fd_pr__pfet_01v8[vgs] @m.xdut.xbias.xm3.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xbias.xm3.msky130_fd_pr__pfet_01v8[id] >> devices.txt
print @m.xdut.xbias.xm3c.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xbias.xm3c.msky130_fd_pr__pfet_01v8[vgs] @m.xdut.xbias.xm3c.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xbias.xm3c.msky130_fd_pr__pfet_01v8[id] >> devices.txt
print @m.xdut.xbias.xm4.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xbias.xm4.msky130_fd_pr__pfet_01v8[vgs] @m.xdut.xbias.xm4.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xbias.xm4.msky130_fd_pr__pfet_01v8[id] >> devices.txt
print @m.xdut.xbias.xm5.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xm5.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xbias.xm5.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xbias.xm5.msky130_fd_pr__nfet_01v8[id] >> devices.txt
print @m.xdut.xbias.xm6.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xbias.xm6.msky130_fd_pr__pfet_01v8[vgs] @m.xdut.xbias.xm6.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xbias.xm6.msky130_fd_pr__pfet_01v8[id] >> devices.txt
print @m.xdut.xbias.xm6en.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xbias.xm6en.msky130_fd_pr__pfet_01v8[vgs] @m.xdut.xbias.xm6en.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xbias.xm6en.msky130_fd_pr__pfet_01v8[id] >> devices.txt
print @m.xdut.xbias.xm7.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xm7.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xbias.xm7.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xbias.xm7.msky130_fd_pr__nfet_01v8[id] >> devices.txt
print @m.xdut.xbias.xm8.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xbias.xm8.msky130_fd_pr__pfet_01v8[vgs] @m.xdut.xbias.xm8.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xbias.xm8.msky130_fd_pr__pfet_01v8[id] >> devices.txt
print @m.xdut.xbias.xm9.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xm9.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xbias.xm9.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xbias.xm9.msky130_fd_pr__nfet_01v8[id] >> devices.txt
print @m.xdut.xbias.xmon.xfoot.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xmon.xfoot.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xbias.xmon.xfoot.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xbias.xmon.xfoot.msky130_fd_pr__nfet_01v8[id] >> devices.txt
print @m.xdut.xbias.xmon.xhs.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xbias.xmon.xhs.msky130_fd_pr__pfet_01v8[vgs] @m.xdut.xbias.xmon.xhs.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xbias.xmon.xhs.msky130_fd_pr__pfet_01v8[id] >> devices.txt
print @m.xdut.xbias.xmon.xnt.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xmon.xnt.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xbias.xmon.xnt.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xbias.xmon.xnt.msky130_fd_pr__nfet_01v8[id] >> devices.txt
print @m.xdut.xbias.xmon.xon.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xmon.xon.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xbias.xmon.xon.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xbias.xmon.xon.msky130_fd_pr__nfet_01v8[id] >> devices.txt
print @m.xdut.xbias.xmon.xop.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xbias.xmon.xop.msky130_fd_pr__pfet_01v8[vgs] @m.xdut.xbias.xmon.xop.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xbias.xmon.xop.msky130_fd_pr__pfet_01v8[id] >> devices.txt
print @m.xdut.xbias.xmon.xpd.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xbias.xmon.xpd.msky130_fd_pr__pfet_01v8[vgs] @m.xdut.xbias.xmon.xpd.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xbias.xmon.xpd.msky130_fd_pr__pfet_01v8[id] >> devices.txt
print @m.xdut.xbias.xmon.xph.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xbias.xmon.xph.msky130_fd_pr__pfet_01v8[vgs] @m.xdut.xbias.xmon.xph.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xbias.xmon.xph.msky130_fd_pr__pfet_01v8[id] >> devices.txt
print @m.xdut.xbias.xmon.xpn.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xmon.xpn.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xbias.xmon.xpn.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xbias.xmon.xpn.msky130_fd_pr__nfet_01v8[id] >> devices.txt
print @m.xdut.xbias.xmon.xpt.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xbias.xmon.xpt.msky130_fd_pr__pfet_01v8[vgs] @m.xdut.xbias.xmon.xpt.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xbias.xmon.xpt.msky130_fd_pr__pfet_01v8[id] >> devices.txt
print @m.xdut.xbias.xnboff.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbias.xnboff.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xbias.xnboff.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xbias.xnboff.msky130_fd_pr__nfet_01v8[id] >> devices.txt
print @m.xdut.xbias.xpboff.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xbias.xpboff.msky130_fd_pr__pfet_01v8[vgs] @m.xdut.xbias.xpboff.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xbias.xpboff.msky130_fd_pr__pfet_01v8[id] >> devices.txt
print @m.xdut.xcore.x1.xbiasndio.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.x1.xbiasndio.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xcore.x1.xbiasndio.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.x1.xbiasndio.msky130_fd_pr__nfet_01v8[id] >> devices.txt
print @m.xdut.xcore.x1.xbiasnpark.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.x1.xbiasnpark.msky130_fd_pr__pfet_01v8[vgs] @m.xdut.xcore.x1.xbiasnpark.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcore.x1.xbiasnpark.msky130_fd_pr__pfet_01v8[id] >> devices.txt
print @m.xdut.xcore.x1.xbiasnsrc.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.x1.xbiasnsrc.msky130_fd_pr__pfet_01v8[vgs] @m.xdut.xcore.x1.xbiasnsrc.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcore.x1.xbiasnsrc.msky130_fd_pr__pfet_01v8[id] >> devices.txt
print @m.xdut.xcore.x1.xbiasnsw.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.x1.xbiasnsw.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xcore.x1.xbiasnsw.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.x1.xbiasnsw.msky130_fd_pr__nfet_01v8[id] >> devices.txt
print @m.xdut.xcore.x1.xbiaspdio.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.x1.xbiaspdio.msky130_fd_pr__pfet_01v8[vgs] @m.xdut.xcore.x1.xbiaspdio.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcore.x1.xbiaspdio.msky130_fd_pr__pfet_01v8[id] >> devices.txt
print @m.xdut.xcore.x1.xbiasppark.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.x1.xbiasppark.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xcore.x1.xbiasppark.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.x1.xbiasppark.msky130_fd_pr__nfet_01v8[id] >> devices.txt
print @m.xdut.xcore.x1.xbiaspsnk.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.x1.xbiaspsnk.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xcore.x1.xbiaspsnk.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.x1.xbiaspsnk.msky130_fd_pr__nfet_01v8[id] >> devices.txt
print @m.xdut.xcore.x1.xbiaspsw.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.x1.xbiaspsw.msky130_fd_pr__pfet_01v8[vgs] @m.xdut.xcore.x1.xbiaspsw.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcore.x1.xbiaspsw.msky130_fd_pr__pfet_01v8[id] >> devices.txt
print @m.xdut.xcore.x1.xcasna.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.x1.xcasna.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xcore.x1.xcasna.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.x1.xcasna.msky130_fd_pr__nfet_01v8[id] >> devices.txt
print @m.xdut.xcore.x1.xcasnb.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.x1.xcasnb.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xcore.x1.xcasnb.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.x1.xcasnb.msky130_fd_pr__nfet_01v8[id] >> devices.txt
print @m.xdut.xcore.x1.xcaspa.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.x1.xcaspa.msky130_fd_pr__pfet_01v8[vgs] @m.xdut.xcore.x1.xcaspa.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcore.x1.xcaspa.msky130_fd_pr__pfet_01v8[id] >> devices.txt
print @m.xdut.xcore.x1.xcaspb.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.x1.xcaspb.msky130_fd_pr__pfet_01v8[vgs] @m.xdut.xcore.x1.xcaspb.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcore.x1.xcaspb.msky130_fd_pr__pfet_01v8[id] >> devices.txt
print @m.xdut.xcore.x1.xclamp.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.x1.xclamp.msky130_fd_pr__pfet_01v8[vgs] @m.xdut.xcore.x1.xclamp.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcore.x1.xclamp.msky130_fd_pr__pfet_01v8[id] >> devices.txt
print @m.xdut.xcore.x1.xhold.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.x1.xhold.msky130_fd_pr__pfet_01v8[vgs] @m.xdut.xcore.x1.xhold.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcore.x1.xhold.msky130_fd_pr__pfet_01v8[id] >> devices.txt
print @m.xdut.xcore.x1.xloada.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.x1.xloada.msky130_fd_pr__pfet_01v8[vgs] @m.xdut.xcore.x1.xloada.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcore.x1.xloada.msky130_fd_pr__pfet_01v8[id] >> devices.txt
print @m.xdut.xcore.x1.xloadb.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.x1.xloadb.msky130_fd_pr__pfet_01v8[vgs] @m.xdut.xcore.x1.xloadb.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcore.x1.xloadb.msky130_fd_pr__pfet_01v8[id] >> devices.txt
print @m.xdut.xcore.x1.xm1a1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.x1.xm1a1.msky130_fd_pr__pfet_01v8[vgs] @m.xdut.xcore.x1.xm1a1.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcore.x1.xm1a1.msky130_fd_pr__pfet_01v8[id] >> devices.txt
print @m.xdut.xcore.x1.xm1a2.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.x1.xm1a2.msky130_fd_pr__pfet_01v8[vgs] @m.xdut.xcore.x1.xm1a2.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcore.x1.xm1a2.msky130_fd_pr__pfet_01v8[id] >> devices.txt
print @m.xdut.xcore.x1.xm1a3.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.x1.xm1a3.msky130_fd_pr__pfet_01v8[vgs] @m.xdut.xcore.x1.xm1a3.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcore.x1.xm1a3.msky130_fd_pr__pfet_01v8[id] >> devices.txt
print @m.xdut.xcore.x1.xm1a4.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.x1.xm1a4.msky130_fd_pr__pfet_01v8[vgs] @m.xdut.xcore.x1.xm1a4.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcore.x1.xm1a4.msky130_fd_pr__pfet_01v8[id] >> devices.txt
print @m.xdut.xcore.x1.xm1b1.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.x1.xm1b1.msky130_fd_pr__pfet_01v8[vgs] @m.xdut.xcore.x1.xm1b1.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcore.x1.xm1b1.msky130_fd_pr__pfet_01v8[id] >> devices.txt
print @m.xdut.xcore.x1.xm1b2.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.x1.xm1b2.msky130_fd_pr__pfet_01v8[vgs] @m.xdut.xcore.x1.xm1b2.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcore.x1.xm1b2.msky130_fd_pr__pfet_01v8[id] >> devices.txt
print @m.xdut.xcore.x1.xm1b3.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.x1.xm1b3.msky130_fd_pr__pfet_01v8[vgs] @m.xdut.xcore.x1.xm1b3.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcore.x1.xm1b3.msky130_fd_pr__pfet_01v8[id] >> devices.txt
print @m.xdut.xcore.x1.xm1b4.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.x1.xm1b4.msky130_fd_pr__pfet_01v8[vgs] @m.xdut.xcore.x1.xm1b4.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcore.x1.xm1b4.msky130_fd_pr__pfet_01v8[id] >> devices.txt
print @m.xdut.xcore.x1.xm1r.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.x1.xm1r.msky130_fd_pr__pfet_01v8[vgs] @m.xdut.xcore.x1.xm1r.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcore.x1.xm1r.msky130_fd_pr__pfet_01v8[id] >> devices.txt
print @m.xdut.xcore.x1.xref.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.x1.xref.msky130_fd_pr__pfet_01v8[vgs] @m.xdut.xcore.x1.xref.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcore.x1.xref.msky130_fd_pr__pfet_01v8[id] >> devices.txt
print @m.xdut.xcore.x1.xrefsink.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.x1.xrefsink.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xcore.x1.xrefsink.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.x1.xrefsink.msky130_fd_pr__nfet_01v8[id] >> devices.txt
print @m.xdut.xcore.x1.xrefswitch.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.x1.xrefswitch.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xcore.x1.xrefswitch.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.x1.xrefswitch.msky130_fd_pr__nfet_01v8[id] >> devices.txt
print @m.xdut.xcore.x1.xrzokn.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.x1.xrzokn.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xcore.x1.xrzokn.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.x1.xrzokn.msky130_fd_pr__nfet_01v8[id] >> devices.txt
print @m.xdut.xcore.x1.xrzokp.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.x1.xrzokp.msky130_fd_pr__pfet_01v8[vgs] @m.xdut.xcore.x1.xrzokp.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcore.x1.xrzokp.msky130_fd_pr__pfet_01v8[id] >> devices.txt
print @m.xdut.xcore.x1.xsinka.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.x1.xsinka.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xcore.x1.xsinka.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.x1.xsinka.msky130_fd_pr__nfet_01v8[id] >> devices.txt
print @m.xdut.xcore.x1.xsinkb.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.x1.xsinkb.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xcore.x1.xsinkb.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.x1.xsinkb.msky130_fd_pr__nfet_01v8[id] >> devices.txt
print @m.xdut.xcore.x1.xtail.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.x1.xtail.msky130_fd_pr__pfet_01v8[vgs] @m.xdut.xcore.x1.xtail.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcore.x1.xtail.msky130_fd_pr__pfet_01v8[id] >> devices.txt
print @m.xdut.xcore.x2.xm6.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.x2.xm6.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xcore.x2.xm6.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.x2.xm6.msky130_fd_pr__nfet_01v8[id] >> devices.txt
print @m.xdut.xcore.x2.xm7.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.x2.xm7.msky130_fd_pr__pfet_01v8[vgs] @m.xdut.xcore.x2.xm7.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcore.x2.xm7.msky130_fd_pr__pfet_01v8[id] >> devices.txt
print @m.xdut.xcore.x3.xcrdy.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.x3.xcrdy.msky130_fd_pr__pfet_01v8[vgs] @m.xdut.xcore.x3.xcrdy.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcore.x3.xcrdy.msky130_fd_pr__pfet_01v8[id] >> devices.txt
print @m.xdut.xcore.x3.xdip.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.x3.xdip.msky130_fd_pr__pfet_01v8[vgs] @m.xdut.xcore.x3.xdip.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcore.x3.xdip.msky130_fd_pr__pfet_01v8[id] >> devices.txt
print @m.xdut.xcore.x3.xhsw.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.x3.xhsw.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xcore.x3.xhsw.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.x3.xhsw.msky130_fd_pr__nfet_01v8[id] >> devices.txt
print @m.xdut.xcore.x3.xhyst.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.x3.xhyst.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xcore.x3.xhyst.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.x3.xhyst.msky130_fd_pr__nfet_01v8[id] >> devices.txt
print @m.xdut.xcore.x3.xinvn.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.x3.xinvn.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xcore.x3.xinvn.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.x3.xinvn.msky130_fd_pr__nfet_01v8[id] >> devices.txt
print @m.xdut.xcore.x3.xinvp.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.x3.xinvp.msky130_fd_pr__pfet_01v8[vgs] @m.xdut.xcore.x3.xinvp.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcore.x3.xinvp.msky130_fd_pr__pfet_01v8[id] >> devices.txt
print @m.xdut.xcore.x3.xma.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.x3.xma.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xcore.x3.xma.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.x3.xma.msky130_fd_pr__nfet_01v8[id] >> devices.txt
print @m.xdut.xcore.x3.xmb.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.x3.xmb.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xcore.x3.xmb.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.x3.xmb.msky130_fd_pr__nfet_01v8[id] >> devices.txt
print @m.xdut.xcore.x3.xmr.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.x3.xmr.msky130_fd_pr__pfet_01v8[vgs] @m.xdut.xcore.x3.xmr.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcore.x3.xmr.msky130_fd_pr__pfet_01v8[id] >> devices.txt
print @m.xdut.xcore.x3.xmz.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.x3.xmz.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xcore.x3.xmz.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.x3.xmz.msky130_fd_pr__nfet_01v8[id] >> devices.txt
print @m.xdut.xcore.x3.xpull.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.x3.xpull.msky130_fd_pr__pfet_01v8[vgs] @m.xdut.xcore.x3.xpull.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcore.x3.xpull.msky130_fd_pr__pfet_01v8[id] >> devices.txt
print @m.xdut.xcore.x3.xrst.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.x3.xrst.msky130_fd_pr__pfet_01v8[vgs] @m.xdut.xcore.x3.xrst.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xcore.x3.xrst.msky130_fd_pr__pfet_01v8[id] >> devices.txt
print @m.xdut.xcore.x3.xsense.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.x3.xsense.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xcore.x3.xsense.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xcore.x3.xsense.msky130_fd_pr__nfet_01v8[id] >> devices.txt
print @m.xdut.xenable.xb1n.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xenable.xb1n.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xenable.xb1n.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xenable.xb1n.msky130_fd_pr__nfet_01v8[id] >> devices.txt
print @m.xdut.xenable.xb1p.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xenable.xb1p.msky130_fd_pr__pfet_01v8[vgs] @m.xdut.xenable.xb1p.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xenable.xb1p.msky130_fd_pr__pfet_01v8[id] >> devices.txt
print @m.xdut.xenable.xb2n.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xenable.xb2n.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xenable.xb2n.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xenable.xb2n.msky130_fd_pr__nfet_01v8[id] >> devices.txt
print @m.xdut.xenable.xb2p.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xenable.xb2p.msky130_fd_pr__pfet_01v8[vgs] @m.xdut.xenable.xb2p.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xenable.xb2p.msky130_fd_pr__pfet_01v8[id] >> devices.txt
print @m.xdut.xenable.xcap.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xenable.xcap.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xenable.xcap.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xenable.xcap.msky130_fd_pr__nfet_01v8[id] >> devices.txt
print @m.xdut.xenable.xdump.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xenable.xdump.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xenable.xdump.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xenable.xdump.msky130_fd_pr__nfet_01v8[id] >> devices.txt
print @m.xdut.xenable.xfill.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xenable.xfill.msky130_fd_pr__pfet_01v8[vgs] @m.xdut.xenable.xfill.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xenable.xfill.msky130_fd_pr__pfet_01v8[id] >> devices.txt
print @m.xdut.xenable.xinn.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xenable.xinn.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xenable.xinn.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xenable.xinn.msky130_fd_pr__nfet_01v8[id] >> devices.txt
print @m.xdut.xenable.xinp.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xenable.xinp.msky130_fd_pr__pfet_01v8[vgs] @m.xdut.xenable.xinp.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xenable.xinp.msky130_fd_pr__pfet_01v8[id] >> devices.txt
print @m.xdut.xready.xclear.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xready.xclear.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xready.xclear.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xready.xclear.msky130_fd_pr__nfet_01v8[id] >> devices.txt
print @m.xdut.xready.xd1n.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xready.xd1n.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xready.xd1n.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xready.xd1n.msky130_fd_pr__nfet_01v8[id] >> devices.txt
print @m.xdut.xready.xd1p.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xready.xd1p.msky130_fd_pr__pfet_01v8[vgs] @m.xdut.xready.xd1p.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xready.xd1p.msky130_fd_pr__pfet_01v8[id] >> devices.txt
print @m.xdut.xready.xd2n.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xready.xd2n.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xready.xd2n.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xready.xd2n.msky130_fd_pr__nfet_01v8[id] >> devices.txt
print @m.xdut.xready.xd2p.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xready.xd2p.msky130_fd_pr__pfet_01v8[vgs] @m.xdut.xready.xd2p.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xready.xd2p.msky130_fd_pr__pfet_01v8[id] >> devices.txt
print @m.xdut.xready.xenclr.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xready.xenclr.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xready.xenclr.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xready.xenclr.msky130_fd_pr__nfet_01v8[id] >> devices.txt
print @m.xdut.xready.xenn.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xready.xenn.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xready.xenn.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xready.xenn.msky130_fd_pr__nfet_01v8[id] >> devices.txt
print @m.xdut.xready.xenp.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xready.xenp.msky130_fd_pr__pfet_01v8[vgs] @m.xdut.xready.xenp.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xready.xenp.msky130_fd_pr__pfet_01v8[id] >> devices.txt
print @m.xdut.xready.xnan.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xready.xnan.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xready.xnan.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xready.xnan.msky130_fd_pr__nfet_01v8[id] >> devices.txt
print @m.xdut.xready.xnap.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xready.xnap.msky130_fd_pr__pfet_01v8[vgs] @m.xdut.xready.xnap.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xready.xnap.msky130_fd_pr__pfet_01v8[id] >> devices.txt
print @m.xdut.xready.xnbn.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xready.xnbn.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xready.xnbn.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xready.xnbn.msky130_fd_pr__nfet_01v8[id] >> devices.txt
print @m.xdut.xready.xnbp.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xready.xnbp.msky130_fd_pr__pfet_01v8[vgs] @m.xdut.xready.xnbp.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xready.xnbp.msky130_fd_pr__pfet_01v8[id] >> devices.txt
print @m.xdut.xready.xncn.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xready.xncn.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xready.xncn.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xready.xncn.msky130_fd_pr__nfet_01v8[id] >> devices.txt
print @m.xdut.xready.xncp.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xready.xncp.msky130_fd_pr__pfet_01v8[vgs] @m.xdut.xready.xncp.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xready.xncp.msky130_fd_pr__pfet_01v8[id] >> devices.txt
print @m.xdut.xready.xndn.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xready.xndn.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xready.xndn.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xready.xndn.msky130_fd_pr__nfet_01v8[id] >> devices.txt
print @m.xdut.xready.xndp.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xready.xndp.msky130_fd_pr__pfet_01v8[vgs] @m.xdut.xready.xndp.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xready.xndp.msky130_fd_pr__pfet_01v8[id] >> devices.txt
print @m.xdut.xready.xon.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xready.xon.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xready.xon.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xready.xon.msky130_fd_pr__nfet_01v8[id] >> devices.txt
print @m.xdut.xready.xop.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xready.xop.msky130_fd_pr__pfet_01v8[vgs] @m.xdut.xready.xop.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xready.xop.msky130_fd_pr__pfet_01v8[id] >> devices.txt
print @m.xdut.xready.xrzn.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xready.xrzn.msky130_fd_pr__nfet_01v8[vgs] @m.xdut.xready.xrzn.msky130_fd_pr__nfet_01v8[vdsat] @m.xdut.xready.xrzn.msky130_fd_pr__nfet_01v8[id] >> devices.txt
print @m.xdut.xready.xrzp.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xready.xrzp.msky130_fd_pr__pfet_01v8[vgs] @m.xdut.xready.xrzp.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xready.xrzp.msky130_fd_pr__pfet_01v8[id] >> devices.txt
print @m.xdut.xready.xsrc.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xready.xsrc.msky130_fd_pr__pfet_01v8[vgs] @m.xdut.xready.xsrc.msky130_fd_pr__pfet_01v8[vdsat] @m.xdut.xready.xsrc.msky130_fd_pr__pfet_01v8[id] >> devices.txt
  destroy all
end
.endc
.end
