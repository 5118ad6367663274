* ATIL gain stage block bench
.include benches/lib/source.spice
.include cells/atil_stage.spice

* supply and bias stand-ins
vdd vdd 0 {vdd}
vcm vcm 0 0.65
vcp vcp 0 0.85
vfs fs 0 0
vfsb fsb 0 {vdd}
inb vdd nb 10u
xnb nb nb 0 0 sg13_lv_nmos w=4u l=2u

* source, 2 mV up to 7 us, then 300 mV
vamp amp 0 pwl(0 2m 7u 2m 7.01u 300m)
xsrc inp inn amp atil_source

* stage under test and the next stage as its load
xdut inp inn gp gn outp outn vcm vcp fs fsb nb vdd 0 atil_stage
cwp outp 0 6f
cwn outn 0 6f
xnext outp outn gp2 gn2 outp2 outn2 vcm vcp fs fsb nb vdd 0 atil_stage

* gate-node probes for the DC step and the ac run
ipp 0 gp dc 0 ac 0.5
ipn 0 gn dc 0 ac -0.5

.option num_threads=1
.control
* gm/ID from a 1 nA push on both gate nodes (RL cancels in the ratio)
echo "running the operating points"
op
let vout0 = v(outp) - v(outn)
let vload = v(vdd) - (v(outp) + v(outn)) / 2
let ivdd0 = -i(vdd)
alter ipp dc = 1n
alter ipn dc = -1n
op
let dvin = v(gp) - v(gn)
let dvout = v(outp) - v(outn) - op1.vout0
let gmid = dvout / (dvin * op1.vload)
echo "gmid = $&gmid"
* two equal stages share the supply with the 10 uA NB stand-in
let stage_ua = (op1.ivdd0 - 10u) / 2 * 1e6
echo "stage_ua = $&stage_ua"
alter ipp dc = 0
alter ipn dc = 0

* amplifier bandwidth with the next stage as load
echo "running the ac sweep"
ac dec 20 1e5 1e9
let h = mag((v(outp) - v(outn)) / (v(gp) - v(gn)))
let h0 = h[0]
let h3 = h0 / sqrt(2)
meas ac bw when h = $&h3 fall=1
if bw > 0
  let bw_mhz = bw / 1e6
  echo "bw_mhz = $&bw_mhz"
end
let amp_db = 20 * log10(h0)
echo "amp_db = $&amp_db"
setplot op2

* small-signal gain and limited level from one transient
save v(inp) v(inn) v(outp) v(outn) v(gp) v(gn)
echo "running the 12 us transient"
tran 2n 12u 0 2n
let vo = v(outp) - v(outn)
let vi = v(inp) - v(inn)
let w = 2 * pi * 2e6
let vos = vo * sin(w * time)
let voc = vo * cos(w * time)
let vis = vi * sin(w * time)
let vic = vi * cos(w * time)
meas tran aos integ vos from=5u to=7u
meas tran aoc integ voc from=5u to=7u
meas tran ais integ vis from=5u to=7u
meas tran aic integ vic from=5u to=7u
meas tran los integ vos from=10u to=12u
meas tran loc integ voc from=10u to=12u
meas tran lpk max vo from=10u to=12u
let vgs = (v(gp) - v(gn)) * sin(w * time)
let vgc = (v(gp) - v(gn)) * cos(w * time)
meas tran ags integ vgs from=5u to=7u
meas tran agc integ vgc from=5u to=7u
let coup_db = 20 * log10(sqrt(ags^2 + agc^2) / sqrt(ais^2 + aic^2))
echo "coup_db = $&coup_db"
let gain_db = 20 * log10(sqrt(aos^2 + aoc^2) / sqrt(ais^2 + aic^2))
let limit_v = sqrt(los^2 + loc^2) / 1u
echo "gain_db = $&gain_db"
* limit_v is the fundamental's peak, limit_pk_v the waveform's peak
echo "limit_v = $&limit_v"
echo "limit_pk_v = $&lpk"
.endc
.end
