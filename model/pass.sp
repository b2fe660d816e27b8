* nostrum-rail pass device: DC sweeps for the large-signal model
.include cells/ldo.spice

* source fixed, gate, drain and well swept below it
VS src 0 dc 1.32
VG gate 0 dc 0.8
VW well 0 dc 1.32
VD drain 0 dc 0.8
XPASS src 0 gate well drain ldo_pass

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The header's .temp is overridden here. Each run writes its own temperature
* and well bias into its table, so the fit does not rely on the file names.
let run = 0
foreach celsius -20 27 85
  option temp=$celsius
  foreach vsb 0 0.12 0.25 0.5
    let well = 1.32 - $vsb
    alter VW dc = $&well

    * triode near zero, then the rest
    dc VG 1.3 0 -0.05 VD 1.235 1.315 0.02
    let vsg = 1.32 - v(gate)
    let vsd = 1.32 - v(drain)
    let vsb = 1.32 - v(well)
    let celsius = vsg * 0 + $celsius
    let id = i(VD)
    let run = run + 1
    wrdata pass_$&run vsg vsd vsb celsius id

    dc VG 1.3 0 -0.05 VD 0 1.2 0.1
    let vsg = 1.32 - v(gate)
    let vsd = 1.32 - v(drain)
    let vsb = 1.32 - v(well)
    let celsius = vsg * 0 + $celsius
    let id = i(VD)
    let run = run + 1
    wrdata pass_$&run vsg vsd vsb celsius id
  end
end
.endc
.end
