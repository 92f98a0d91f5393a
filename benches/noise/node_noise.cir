* helvo ring node noise current at the bias points of one cycle
* ============================================================================
* node_noise.cir : noise current into ring node a0 along its cycle
* ============================================================================

.include header.spice
.include half_stage.spice

* ---------------------------------------------------------------- run
* bias.spice composes the vectors v_in, v_other, v_out, v_tunep and v_tunen,
* one entry a bias point.
.include bias.spice
.param f_low  = 10k
.param f_high = 1g
.csparam f_low  = {f_low}
.csparam f_high = {f_high}

* ---------------------------------------------------------------- half stage
* The node is held at its cycle voltage, and the held source's current is
* the node's short-circuit noise. Hsense turns it into volts without noise
* of its own.
Vdco     vdd_dco  0      {vdd_dco}
Vtunep   tunep    0      0
Vtunen   tunen    0      0
Vin      in       0      0  ac 1
Vother   other    0      0
Vhold    held     0      0
Vsense   held     out    0
Hsense   sense    0      Vsense  1
Xhalf    in other out tunep tunen vdd_dco 0 helvo_ring_half

* ---------------------------------------------------------------- runs
* One noise analysis a bias point, appended to noise.txt with its header of
* vector names. The trailing 1 keeps each device's total and 1/f parts as
* vectors, in A/sqrt(Hz). Vin is only the analysis's nominal input.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set appendwrite
let points = length(v_out)
let k = 0
while k < points
  let v = v_tunep[k]
  alter vtunep dc = $&v
  let v = v_tunen[k]
  alter vtunen dc = $&v
  let v = v_in[k]
  alter vin dc = $&v
  let v = v_other[k]
  alter vother dc = $&v
  let v = v_out[k]
  alter vhold dc = $&v
  noise v(sense) vin dec 10 $&f_low $&f_high 1
  setplot previous
  wrdata noise.txt all
  setplot const
  let k = k + 1
end
.endc
.end
