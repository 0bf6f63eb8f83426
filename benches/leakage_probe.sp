iron-retain leakage probe
* -----------------------------------------------------------------------------
* leakage_probe.sp   off current of single devices
* -----------------------------------------------------------------------------
* The runner fills in the kit path, the model section and its temperatures,
* and runs one copy per model section.

.lib "@PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice" @CORNER@

* The default gmin of 1e-12 S would add about 1.8 pA per node at 1.8 V, which
* is more than the currents measured here.
.option gmin=1e-18

* -----------------------------------------------------------------------------
* Supplies
* -----------------------------------------------------------------------------
vdd   vdd   0   1.8

* -----------------------------------------------------------------------------
* Devices, W 0.42 um unless named, contacted ends 0.29 um long
* -----------------------------------------------------------------------------
* PD and PS count the gate edge, as the models expect (permod 1).

* nfet_01v8, L 0.15
vd1   d1    0   1.8
vs1   s1    0   0
x1    d1    0   s1   0     sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* nfet_01v8, L 0.50
vd2   d2    0   1.8
vs2   s2    0   0
x2    d2    0   s2   0     sky130_fd_pr__nfet_01v8     w=0.42 l=0.50 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* two nfet_01v8 in series, L 0.15
* The inner node is an uncontacted diffusion 0.21 um long (minimum poly
* spacing). Each device takes half of it, so its perimeter is the gate edge
* and the two sides.
vd3   d3    0   1.8
vs3   s3    0   0
x3a   d3    0   m3   0     sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.0441 pd=1.42 ps=0.63
x3b   m3    0   s3   0     sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.0441 as=0.1218 pd=0.63 ps=1.42

* pfet_01v8, L 0.15
vd4   d4    0   0
vs4   s4    0   1.8
x4    d4    vdd s4   vdd   sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pfet_01v8, W 0.70, L 0.15
* The kit bins pfet_01v8 in width, and 0.70 um falls in another bin than
* 0.42 um. Its current is measured here because scaling by W does not hold.
vd13  d13   0   0
vs13  s13   0   1.8
x13   d13   vdd s13  vdd   sky130_fd_pr__pfet_01v8     w=0.70 l=0.15 ad=0.203  as=0.203  pd=1.98 ps=1.98

* pfet_01v8_hvt, L 0.15
vd5   d5    0   0
vs5   s5    0   1.8
x5    d5    vdd s5   vdd   sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pfet_01v8_hvt, L 0.35
vd6   d6    0   0
vs6   s6    0   1.8
x6    d6    vdd s6   vdd   sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* -----------------------------------------------------------------------------
* Least drain, W 0.42 um
* -----------------------------------------------------------------------------
* A contacted drain is 0.265 um long, a 0.17 um contact 0.055 um from the gate
* with 0.04 um of diffusion past it. Its far end is a diffusion edge, so PD is
* the whole outline. A shared contacted drain is half of a 0.28 um node with
* the contact between two gates. An uncontacted drain is half of a 0.21 um
* node shared with a neighbouring gate, sized as the inner node of the pair.
* For the pair only the upper drain changes.

* pfet_01v8_hvt, L 0.35, least contacted drain
vd7   d7    0   0
vs7   s7    0   1.8
x7    d7    vdd s7   vdd   sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.1113 as=0.1218 pd=1.37 ps=1.42

* pfet_01v8_hvt, L 0.35, least shared contacted drain
vd11  d11   0   0
vs11  s11   0   1.8
x11   d11   vdd s11  vdd   sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.0588 as=0.1218 pd=0.70 ps=1.42

* pfet_01v8_hvt, L 0.35, least uncontacted drain
vd8   d8    0   0
vs8   s8    0   1.8
x8    d8    vdd s8   vdd   sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.35 ad=0.0441 as=0.1218 pd=0.63 ps=1.42

* two nfet_01v8 in series, L 0.15, least contacted drain
vd9   d9    0   1.8
vs9   s9    0   0
x9a   d9    0   m9   0     sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.1113 as=0.0441 pd=1.37 ps=0.63
x9b   m9    0   s9   0     sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.0441 as=0.1218 pd=0.63 ps=1.42

* two nfet_01v8 in series, L 0.15, least shared contacted drain
vd12  d12   0   1.8
vs12  s12   0   0
x12a  d12   0   m12  0     sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.0588 as=0.0441 pd=0.70 ps=0.63
x12b  m12   0   s12  0     sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.0441 as=0.1218 pd=0.63 ps=1.42

* two nfet_01v8 in series, L 0.15, least uncontacted drain
vd10  d10   0   1.8
vs10  s10   0   0
x10a  d10   0   m10  0     sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.0441 as=0.0441 pd=0.63 ps=0.63
x10b  m10   0   s10  0     sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.0441 as=0.1218 pd=0.63 ps=1.42

* -----------------------------------------------------------------------------
* Operating points
* -----------------------------------------------------------------------------
* Every current is printed positive for the expected sense: into the nfet
* drain and out of its source, out of the pfet drain and into its source.
* The temperature is set after reset because reset restores it.
.control
set num_threads=1
set rndseed=1
set numdgt=7
foreach celsius @TEMPERATURES@
  reset
  option temp=$celsius

  op

  let id_nfet_01v8_l0p15_t{$celsius}                          = -i(vd1)
  let is_nfet_01v8_l0p15_t{$celsius}                          =  i(vs1)
  let id_nfet_01v8_l0p50_t{$celsius}                          = -i(vd2)
  let is_nfet_01v8_l0p50_t{$celsius}                          =  i(vs2)
  let id_nfet_01v8_stack2_l0p15_t{$celsius}                   = -i(vd3)
  let is_nfet_01v8_stack2_l0p15_t{$celsius}                   =  i(vs3)
  let id_pfet_01v8_l0p15_t{$celsius}                          =  i(vd4)
  let is_pfet_01v8_l0p15_t{$celsius}                          = -i(vs4)
  let id_pfet_01v8_w0p70_l0p15_t{$celsius}                    =  i(vd13)
  let is_pfet_01v8_w0p70_l0p15_t{$celsius}                    = -i(vs13)
  let id_pfet_01v8_hvt_l0p15_t{$celsius}                      =  i(vd5)
  let is_pfet_01v8_hvt_l0p15_t{$celsius}                      = -i(vs5)
  let id_pfet_01v8_hvt_l0p35_t{$celsius}                      =  i(vd6)
  let is_pfet_01v8_hvt_l0p35_t{$celsius}                      = -i(vs6)
  let id_pfet_01v8_hvt_l0p35_least_contacted_t{$celsius}      =  i(vd7)
  let is_pfet_01v8_hvt_l0p35_least_contacted_t{$celsius}      = -i(vs7)
  let id_pfet_01v8_hvt_l0p35_least_shared_t{$celsius}         =  i(vd11)
  let is_pfet_01v8_hvt_l0p35_least_shared_t{$celsius}         = -i(vs11)
  let id_pfet_01v8_hvt_l0p35_least_uncontacted_t{$celsius}    =  i(vd8)
  let is_pfet_01v8_hvt_l0p35_least_uncontacted_t{$celsius}    = -i(vs8)
  let id_nfet_01v8_stack2_l0p15_least_contacted_t{$celsius}   = -i(vd9)
  let is_nfet_01v8_stack2_l0p15_least_contacted_t{$celsius}   =  i(vs9)
  let id_nfet_01v8_stack2_l0p15_least_shared_t{$celsius}      = -i(vd12)
  let is_nfet_01v8_stack2_l0p15_least_shared_t{$celsius}      =  i(vs12)
  let id_nfet_01v8_stack2_l0p15_least_uncontacted_t{$celsius} = -i(vd10)
  let is_nfet_01v8_stack2_l0p15_least_uncontacted_t{$celsius} =  i(vs10)

  print id_nfet_01v8_l0p15_t{$celsius} is_nfet_01v8_l0p15_t{$celsius}
  print id_nfet_01v8_l0p50_t{$celsius} is_nfet_01v8_l0p50_t{$celsius}
  print id_nfet_01v8_stack2_l0p15_t{$celsius} is_nfet_01v8_stack2_l0p15_t{$celsius}
  print id_pfet_01v8_l0p15_t{$celsius} is_pfet_01v8_l0p15_t{$celsius}
  print id_pfet_01v8_w0p70_l0p15_t{$celsius} is_pfet_01v8_w0p70_l0p15_t{$celsius}
  print id_pfet_01v8_hvt_l0p15_t{$celsius} is_pfet_01v8_hvt_l0p15_t{$celsius}
  print id_pfet_01v8_hvt_l0p35_t{$celsius} is_pfet_01v8_hvt_l0p35_t{$celsius}
  print id_pfet_01v8_hvt_l0p35_least_contacted_t{$celsius} is_pfet_01v8_hvt_l0p35_least_contacted_t{$celsius}
  print id_pfet_01v8_hvt_l0p35_least_shared_t{$celsius} is_pfet_01v8_hvt_l0p35_least_shared_t{$celsius}
  print id_pfet_01v8_hvt_l0p35_least_uncontacted_t{$celsius} is_pfet_01v8_hvt_l0p35_least_uncontacted_t{$celsius}
  print id_nfet_01v8_stack2_l0p15_least_contacted_t{$celsius} is_nfet_01v8_stack2_l0p15_least_contacted_t{$celsius}
  print id_nfet_01v8_stack2_l0p15_least_shared_t{$celsius} is_nfet_01v8_stack2_l0p15_least_shared_t{$celsius}
  print id_nfet_01v8_stack2_l0p15_least_uncontacted_t{$celsius} is_nfet_01v8_stack2_l0p15_least_uncontacted_t{$celsius}
end
.endc

.end
