* The global threshold code on the thr pins: one value for every corner and sample, included by every
* bench that drives those pins (channel, latency, thresh). Bit k of the code drives thrk to 0 or vdd.
.param thr_code=1
Vthr5 thr5 0 {vdd*(floor(thr_code/32)-2*floor(thr_code/64))}
Vthr4 thr4 0 {vdd*(floor(thr_code/16)-2*floor(thr_code/32))}
Vthr3 thr3 0 {vdd*(floor(thr_code/8)-2*floor(thr_code/16))}
Vthr2 thr2 0 {vdd*(floor(thr_code/4)-2*floor(thr_code/8))}
Vthr1 thr1 0 {vdd*(floor(thr_code/2)-2*floor(thr_code/4))}
Vthr0 thr0 0 {vdd*(thr_code-2*floor(thr_code/2))}
