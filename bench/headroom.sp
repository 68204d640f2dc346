* brephase8 saturation margin of the bias, DAC and control mirror at codes 0 and 63
.param code=0

vdd vdd 0 {vdd}
iref vdd iref dc 10u

.func bit(value, weight) {floor(value / weight) - 2 * floor(value / (2 * weight))}
vc5 code5 0 {vdd * bit(code, 32)}
vc4 code4 0 {vdd * bit(code, 16)}
vc3 code3 0 {vdd * bit(code, 8)}
vc2 code2 0 {vdd * bit(code, 4)}
vc1 code1 0 {vdd * bit(code, 2)}
vc0 code0 0 {vdd * bit(code, 1)}

xbias vdd 0 iref vbp vbpc bp8_bias
xdac vdd 0 vbp vbpc code5 code4 code3 code2 code1 code0 ictl bp8_dac
xctl vdd 0 ictl vn vp bp8_ctl

.control
set num_threads=1
* Steering switches and code inverters run in triode or off by design and are left out.
set devices = ( m.xbias.xm1.msky130_fd_pr__nfet_01v8 m.xbias.xm2.msky130_fd_pr__nfet_01v8 m.xbias.xm3.msky130_fd_pr__nfet_01v8 m.xbias.xm4.msky130_fd_pr__nfet_01v8 m.xbias.xm5.msky130_fd_pr__pfet_01v8 m.xbias.xm6.msky130_fd_pr__pfet_01v8_lvt m.xdac.xm1.msky130_fd_pr__pfet_01v8 m.xdac.xm2.msky130_fd_pr__pfet_01v8_lvt m.xdac.xm3.msky130_fd_pr__pfet_01v8 m.xdac.xm4.msky130_fd_pr__pfet_01v8_lvt m.xdac.xm11.msky130_fd_pr__pfet_01v8 m.xdac.xm12.msky130_fd_pr__pfet_01v8_lvt m.xdac.xm19.msky130_fd_pr__pfet_01v8 m.xdac.xm20.msky130_fd_pr__pfet_01v8_lvt m.xdac.xm27.msky130_fd_pr__pfet_01v8 m.xdac.xm28.msky130_fd_pr__pfet_01v8_lvt m.xdac.xm35.msky130_fd_pr__pfet_01v8 m.xdac.xm36.msky130_fd_pr__pfet_01v8_lvt m.xdac.xm43.msky130_fd_pr__pfet_01v8 m.xdac.xm44.msky130_fd_pr__pfet_01v8_lvt m.xdac.xm51.msky130_fd_pr__nfet_01v8 m.xctl.xm1.msky130_fd_pr__nfet_01v8 m.xctl.xm2.msky130_fd_pr__nfet_01v8 m.xctl.xm3.msky130_fd_pr__pfet_01v8_lvt )
let least = 10
foreach value 0 63
  alterparam code = $value
  reset
  op
  setplot const
  foreach device $devices
    let margin = abs(@{$device}[vds]) - abs(@{$device}[vdsat])
    if margin < least
      let least = margin
    end
  end
end
let headroom_mv = least * 1000
echo "headroom_mv = $&headroom_mv"
.endc
.end
