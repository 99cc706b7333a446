* stand-in for the under-voltage study's ramp: UV drawn by hand, released at 2.0005 V and falling at 1.7995 V
* HB - HS rises 1 V/us to 3 V and falls back. UV follows HB except for a dip below half at 0.95 V on the way up,
* its release near 2 V, its fall near 1.8 V, and a second dip at 0.95 V on the way down. Q stays at 0, and
* 1 Meg from HB draws 2 uA at vboot = 2 V.
Vhb hb 0 pwl(0 0 3u 3 6u 0)
R1 hb 0 1meg
Vuv uv 0 pwl(0 0 0.9u 0.9 0.95u 0.4 1u 1 2u 2 2.001u 0 4.2u 0 4.201u 1.799 5u 1 5.05u 0.3 5.1u 0.9 6u 0)
Rload uv 0 1meg
Vq q 0 0
Rq q 0 1meg
.control
tran 1n 6u 0 10n
wrdata ramp.txt v(hb) v(uv) v(q) i(Vhb)
.endc
.end
