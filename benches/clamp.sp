clamp: loop gain of the CFOA's two Z clamps, holding 0.5 uA and at the 7 uA peak
* Each flipped-voltage-follower clamp is broken between its gain node and the gate that it
* drives (DU to DUG, DL to DLG), which the osc level joins. Both breaks face a gate.
* The X stage is pushed by a current out of X (upper clamp) or into X (lower clamp), which the
* Z mirrors copy into Z; the clamp takes what R2 does not.

Vdd VDD 0 {vdd}
Vrefs VREFS 0 1.3
Rref VREFS VREF 100
Iiref VDD IREF 10u
Riref VDD IREF 50Meg
xbias IREF IB1 IB2 IB3 VDD 0 bias
Vib2 IB2 0 0.8
Vib3 IB3 0 0.8

Vy YS 0 1.3
Ry YS Y 100
xdut Y X Z O IB1 VREF VDD 0 DU DUG DL DLG cfoa
Ix X 0 dc 0
* O drives R3 and the slicer in the generator
Ro O VREF 80k
Co O 0 100f

vbreakh DUG DU dc 0 ac 0
iinjecth 0 DU dc 0 ac 0
vbreakl DLG DL dc 0 ac 0
iinjectl 0 DL dc 0 ac 0

* R2's value at this corner, from a copy of its geometry
Vr2 r2top 0 1
xr2copy r2top 0 0 rppd w=0.5e-6 l=920e-6 b=0 m=1

.control
set noaskquit
op
let r2 = 1 / abs(i(vr2))
set r2_ohm = "$&r2"

foreach side 1 -1
  if $side > 0
    set clamp = h
    set drive = du
    set gate = dug
  else
    set clamp = l
    set drive = dl
    set gate = dlg
  end

  * a first point well inside the clamp gives VZ. The hold point leaves 0.5 uA in the clamp, the
  * lightest current at which both clamps hold Z at every corner despite the Z mirrors' gain error.
  let push = $side * 2u
  alter ix dc = $&push
  op
  let vz = abs(v(z) - 1.3)
  let hold = vz / $r2_ohm + 0.5u
  set hold_a = "$&hold"
  foreach peak 0 1
    if $peak > 0
      set point = peak
      let current = $side * 7u
    else
      set point = hold
      let current = $side * $hold_a
    end
    alter ix dc = $&current

    alter @vbreak{$clamp}[acmag]=1
    ac dec 40 10 10G
    let tv = -v($drive) / v($gate)
    set voltage_plot = $curplot

    alter @vbreak{$clamp}[acmag]=0
    alter @iinject{$clamp}[acmag]=1
    ac dec 40 10 10G
    let forward = -i(vbreak{$clamp})
    let ti = (1 - forward) / forward
    let tv = {$voltage_plot}.tv
    let loop = (tv * ti - 1) / (tv + ti + 2)
    let gain_db = db(loop)
    let phase_deg = 180 / pi * cph(loop)
    alter @iinject{$clamp}[acmag]=0

    let dc_gain = gain_db[0]
    meas ac crossover when gain_db=0 fall=last
    meas ac phase_cross find phase_deg at=crossover
    let margin = 180 + phase_cross
    let crossover_mhz = crossover / 1e6
    if abs(phase_deg[0]) > 30
      echo "clamp: the $clamp loop gain at 10 Hz is not positive at the $point point"
      let margin = -1
    end
    echo "pm_{$clamp}_{$point}_deg = $&margin"
    echo "gain_{$clamp}_{$point}_db = $&dc_gain"
    echo "crossover_{$clamp}_{$point}_mhz = $&crossover_mhz"
  end
end
.endc
.end
