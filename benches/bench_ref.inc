* bench_ref: the reference as HESPER's pins receive it, for benches that drive hesper_rx (part of the bench, not of
* HESPER): differential, period tref, common mode vdd/2, 0.5 V p-p a leg, 20 ps edges, each leg from a 50 Ohm
* source into the pin's wire. refp rises at t = 0.
.subckt bench_ref refp refn vss tref=312.5p
Vrp refp_s vss pulse({vdd/2-0.25} {vdd/2+0.25} 0 20p 20p {tref/2-20p} {tref})
Vrn refn_s vss pulse({vdd/2+0.25} {vdd/2-0.25} 0 20p 20p {tref/2-20p} {tref})
Rsp refp_s refp 50
Rsn refn_s refn 50
Cwp refp vss {wire*cscale}
Cwn refn vss {wire*cscale}
.ends bench_ref
