* enable_pulse: ien-low stretch of a 1 ns en-low pulse, enable block alone
*==============================================================================
* enable_pulse.sp    Disable stretch of the enable block
*==============================================================================
.param vdd=1.8
.include benches/en_drive.spice

vsup  vdd 0 {vdd}

* en from a logic gate, high from the start, low for 1 ns at 100 ns. The edges
* of ctl are 0.1 ns, so en stays below half the supply for about 1 ns.
vctl  ctl 0 pwl(0 1.8 100n 1.8 {100n + 0.1n} 0 {100n + 1.1n} 0 {100n + 1.2n} 1.8)
xdrive vdd 0 ctl en en_drive
cwen  en 0 10f

xdut  vdd 0 en ien capnull_enable
cien  ien 0 20f                                                $ enable gates of the bias and core

.control
set num_threads=1
save v(vdd) v(en) v(ien)
tran 0.01n 200n 0 0.05n

* ien must be high before the pulse
let half = 0.5*v(vdd)
meas tran ien_before min v(ien) from=50n to=100n
if ien_before < half
  echo "enable_pulse: ien low before the pulse"
  quit 1
end

let enabled = v(en) - half
let internal = v(ien) - half
meas tran t_en_fall when enabled=0 fall=1 from=100n
meas tran t_en_rise when enabled=0 rise=1 from=100n
meas tran t_ien_fall when internal=0 fall=1 from=100n
meas tran t_ien_rise when internal=0 rise=1 from=100n
let en_low_ns = (t_en_rise - t_en_fall)*1e9
let ien_low_ns = (t_ien_rise - t_ien_fall)*1e9
let ien_lag_ns = (t_ien_fall - t_en_fall)*1e9
print en_low_ns ien_low_ns ien_lag_ns
.endc
.end
