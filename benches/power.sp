power bench: supply power at the trimmed codes with no input
* ==============================================================================
* power.sp   average supply power after the bias settles
* ==============================================================================

.param tune=128 q=0

.include benches/include/board.inc

* ------------------------------------------------------------------------------
* Quiet source, 100 ohm differential
* ------------------------------------------------------------------------------
rsrcp  inp  0  50
rsrcn  inn  0  50

.include benches/include/trim.inc

.options method=trap reltol=1e-4

.control
if (trim_qload le 0) or (trim_f0_ghz le 0)
  echo trim found no stable Q code, so no figure is printed
else

* ------------------------------------------------------------------------------
* Transient at the trimmed codes
* ------------------------------------------------------------------------------
* The codes load at 1 ns and the tank rings down within about 50 ns, so the
* average is taken from 60 to 120 ns.
  alterparam code_dc = 0
  reset
  save v(vdd) i(vsup) v(xdut.xfront.xbias.ndeg)
  tran 6p 120n 0 6p
  let pw_supply = -v(vdd)*i(vsup)
  meas tran pw_avg avg pw_supply from=60n to=120n
  meas tran pw_ref avg v(xdut.xfront.xbias.ndeg) from=60n to=120n

* ------------------------------------------------------------------------------
* Figure
* ------------------------------------------------------------------------------
* A dead reference would read as low power, so the figure needs the voltage
* across the bias core resistor to show a live loop.
  if pw_ref lt 0.05
    echo bias reference reads $&pw_ref V, so no figure is printed
  else
    let p_mw = pw_avg*1e3
    print p_mw
  end
end
.endc
.end
