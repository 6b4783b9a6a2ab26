* Hohscal operating point, pass gate set for the nominal current
.include ../cells/hohscal.spice
.include tails.spice
.param fclk=10e6
.param period={1/fclk}
.include precharge.spice

* supply through 10 Ohm, clock held low
vsupply supply 0 {vdd}
rsupply supply vdd 10
vclock clock_source 0 0
rclock clock_source clk 50

xdut vdd 0 clk run bandgap_ok iout_unit iout_two_thirds iout_one_third hohscal
xtails iout_unit iout_two_thirds iout_one_third 0 ota_tails

.control
set num_threads=1
op
echo "operating_bias = $&v(xdut.xcore.bias)"
echo "operating_gate = $&v(xdut.xcore.gate)"
echo "operating_vbias = $&v(xdut.vbias)"
echo "operating_ready = $&v(bandgap_ok)"

* saturation margin, |V_DS| - |V_DSAT|, of every cascode
let cascode_worst = 10
foreach device xota.xmnc1 xota.xmnc2
  let margin = abs(@m.xdut.xcore.{$device}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.{$device}.msky130_fd_pr__nfet_01v8[vdsat])
  echo "margin $device $&margin"
  if margin < cascode_worst
    let cascode_worst = margin
  end
end
foreach device xota.xmpc1 xota.xmpc2 xmirror.xc0a xmirror.xc0b xmirror.xc0c xmirror.xcu1 xmirror.xcu2 xmirror.xcu3 xmirror.xct1 xmirror.xct2 xmirror.xco1
  let margin = abs(@m.xdut.xcore.{$device}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.{$device}.msky130_fd_pr__pfet_01v8[vdsat])
  echo "margin $device $&margin"
  if margin < cascode_worst
    let cascode_worst = margin
  end
end

* saturation margin of every current source under a cascode
let source_worst = 10
foreach device xota.xmsink1 xota.xmsink2
  let margin = abs(@m.xdut.xcore.{$device}.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.{$device}.msky130_fd_pr__nfet_01v8[vdsat])
  echo "margin $device $&margin"
  if margin < source_worst
    let source_worst = margin
  end
end
foreach device xota.xmtail xota.xmtop1 xota.xmtop2 xmirror.xm0a xmirror.xm0b xmirror.xm0c xmirror.xu1 xmirror.xu2 xmirror.xu3 xmirror.xt1 xmirror.xt2 xmirror.xo1
  let margin = abs(@m.xdut.xcore.{$device}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.{$device}.msky130_fd_pr__pfet_01v8[vdsat])
  echo "margin $device $&margin"
  if margin < source_worst
    let source_worst = margin
  end
end

* worst margins in mV
let cascode_margin_mv = cascode_worst*1000
let source_margin_mv = source_worst*1000
echo "cascode_margin_mv = $&cascode_margin_mv"
echo "source_margin_mv = $&source_margin_mv"
.endc
.end
