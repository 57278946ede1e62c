loris-delta recovery from overload, 100 codes at 1.1 of full scale, then +25%

.include sources.spi
.include modulator_fixture.spi

* The step lands as phi1 of cycle 100 starts, so the averager drops 130 codes.
.param vin=1.1 vstep=-0.85 step_time={100*period}

.options klu

.control
set num_threads=1
save v(phi1e) v(code0) v(code1) v(code2) v(vinp_src) v(vinn_src) v(supply)
save v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)
tran 10n 88.4u
let clock = v(phi1e)
let code0 = v(code0)
let code1 = v(code1)
let code2 = v(code2)
let vin = v(vinp_src) - v(vinn_src)
let supply = v(supply)
write track.raw clock code0 code1 code2 vin supply

* integrator swings while overloaded
let v1 = v(xdut.v1p) - v(xdut.v1n)
let v2 = v(xdut.v2p) - v(xdut.v2n)
meas tran v1_overload max v1 from=2u to=39u
meas tran v2_overload max v2 from=2u to=39u
echo "v1_overload_v = $&v1_overload"
echo "v2_overload_v = $&v2_overload"
.endc
.end
