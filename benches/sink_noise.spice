sink noise bench: output current noise at code 16 referred to the 6.0 pF input
xsink vdda 0 iref out ib_buf ib_cmp g4 g3 g2 g1 g0 pd pdb sink

vdda vdda 0 {vdd}
vload vload 0 {vdd}
iref vdda iref dc 1u ac 1
rref vdda iref 100meg

vpd pds 0 0
rpd pds pd 10k
vpdb pdbs 0 {vdd}
rpdb pdbs pdb 10k
vg4 g4s 0 {vdd}
rg4 g4s g4 10k
vg3 g3 0 0
vg2 g2 0 0
vg1 g1 0 0
vg0 g0 0 0

* output held at the reference level, its current sensed by a noiseless transresistance of 1 V/A
vout outn 0 0.8
vsense out outn 0
hsense isense 0 vsense 1

xlbuf ib_buf ib_buf vload vload sg13_lv_pmos w=2u l=2u ng=1 m=1
xlcmp ib_cmp ib_cmp vload vload sg13_lv_pmos w=2u l=2u ng=1 m=1

.control
set num_threads=1
* discharge of 500 clock cycles at 6.0 pF, referred through the 0.8 V reference
let tdis = 500 / 13.56e6
let vref = 0.8
op
let iout = i(vsense)
noise v(isense) iref dec 50 10 100meg
setplot noise1
let f = frequency
let s = onoise_spectrum^2
let npts = length(f)
* white density in the discharge band, at 100 kHz (above the flicker corner)
let swhite = s[200]
let in_fa_rthz = 1e15 * sqrt(swhite)
let sink_ff = 1e15 * sqrt(swhite * tdis / 2) / vref

* spectrum weighted by the discharge window, sinc^2 averaged above 1/T
let k = 0
let qsq = 0
let fcorner = 0
while k < npts - 1
  let fm = (f[k] + f[k + 1]) / 2
  let sm = (s[k] + s[k + 1]) / 2
  let x = pi * fm * tdis
  if fm < 1 / tdis
    let wgt = (sin(x) / (pi * fm))^2
  else
    let wgt = 1 / (2 * (pi * fm)^2)
  end
  let qsq = qsq + sm * wgt * (f[k + 1] - f[k])
  if fm < 1e6
    if s[k] > 2 * swhite
      let fcorner = f[k + 1]
    end
  end
  let k = k + 1
end
let sink_window_ff = 1e15 * sqrt(qsq) / vref
let i_1k = 1e15 * sqrt(s[100])
let i_10k = 1e15 * sqrt(s[150])
let i_100k = 1e15 * sqrt(s[200])
let i_1meg = 1e15 * sqrt(s[250])
echo "in_fa_rthz = $&in_fa_rthz"
echo "sink_ff = $&sink_ff"
echo "sink_window_ff = $&sink_window_ff"
echo "corner_hz = $&fcorner"
let i_100meg = 1e15 * sqrt(s[npts - 1])
echo "in_100meg_fa_rthz = $&i_100meg"
echo "in_1k_fa_rthz = $&i_1k"
echo "in_10k_fa_rthz = $&i_10k"
echo "in_100k_fa_rthz = $&i_100k"
echo "in_1meg_fa_rthz = $&i_1meg"
.endc
.end
