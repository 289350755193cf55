* ==============================================================================
* range2.sp   Second-stage top plates against the comparator's working range
* ==============================================================================

.param vdd=1.2 vddd=1.2 vcm=0.6 swing=0.28
.include benches/top_plate.sp

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
VDDA    vdda    0       {vdd}
VDDD    vddd    0       {vddd}
VPD     pd      0       0
VREFPS  vrefps  0       0.85
VREFNS  vrefns  0       0.35
VCMS    vcms    0       {vcm}
RREFP   vrefps  vrefp   50
RREFN   vrefns  vrefn   50
RCM     vcms    vcm     50
XDECAP  vrefp vrefn vcm 0 ref_decap

* ------------------------------------------------------------------------------
* Stage 2 at full-scale residue, both signs
* ------------------------------------------------------------------------------
* The amplifier outputs are driven 0.28 V either side of VCM, 10 mV beyond
* the widest full-scale output of the residue bench at any corner. In the
* first conversion the P plate starts high and is stepped down at every
* comparison, and in the second the N plate.
VINP    vinps   0       pwl(0 {vcm-swing} 281.25n {vcm-swing} 282.25n {vcm+swing})
VINN    vinns   0       pwl(0 {vcm+swing} 281.25n {vcm+swing} 282.25n {vcm-swing})
RINP    vinps   outp    500
RINN    vinns   outn    500
XS2P    vddd 0 outp top2p vrefp vrefn vcm tops sample set low dnp4 dnp3 dnp2 dnp1 dnp0 s2_dac
XS2N    vddd 0 outn top2n vrefp vrefn vcm tops sample set low dnn4 dnn3 dnn2 dnn1 dnn0 s2_dac
XCWP    top2p   0       cparasitic C=10f
XCWN    top2n   0       cparasitic C=10f
XCMP2   vdda 0 top2n top2p ck2 pd cmp2p cmp2n comparator
CL2P    cmp2p   0       10f
CL2N    cmp2n   0       10f

* Controls at VDDD level with 200 ps edges, on the logic's stage-2 schedule
VLOW    low     0       0
VTOPS   tops    0       pwl(0 {vddd} 46.875n {vddd} 47.075n 0 281.250n 0 281.450n {vddd}
+ 296.875n {vddd} 297.075n 0)
VSAMPLE sample  0       pwl(0 {vddd} 62.500n {vddd} 62.700n 0 281.250n 0 281.450n {vddd}
+ 312.500n {vddd} 312.700n 0)
VSET    set     0       pwl(0 0 78.125n 0 78.325n {vddd} 281.250n {vddd} 281.450n 0 328.125n 0
+ 328.325n {vddd} 531.250n {vddd} 531.450n 0)
VCK2    ck2     0       pwl(0 0 93.750n 0 93.950n {vddd} 109.375n {vddd} 109.575n 0 125.000n 0
+ 125.200n {vddd} 140.625n {vddd} 140.825n 0 156.250n 0 156.450n {vddd} 171.875n {vddd} 172.075n 0
+ 187.500n 0 187.700n {vddd} 203.125n {vddd} 203.325n 0 218.750n 0 218.950n {vddd} 234.375n {vddd}
+ 234.575n 0 250.000n 0 250.200n {vddd} 265.625n {vddd} 265.825n 0 343.750n 0 343.950n {vddd}
+ 359.375n {vddd} 359.575n 0 375.000n 0 375.200n {vddd} 390.625n {vddd} 390.825n 0 406.250n 0
+ 406.450n {vddd} 421.875n {vddd} 422.075n 0 437.500n 0 437.700n {vddd} 453.125n {vddd} 453.325n 0
+ 468.750n 0 468.950n {vddd} 484.375n {vddd} 484.575n 0 500.000n 0 500.200n {vddd} 515.625n {vddd}
+ 515.825n 0)
VDNP4   dnp4    0       pwl(0 0 109.375n 0 109.575n {vddd} 281.250n {vddd} 281.450n 0)
VDNP3   dnp3    0       pwl(0 0 140.625n 0 140.825n {vddd} 281.250n {vddd} 281.450n 0)
VDNP2   dnp2    0       pwl(0 0 171.875n 0 172.075n {vddd} 281.250n {vddd} 281.450n 0)
VDNP1   dnp1    0       pwl(0 0 203.125n 0 203.325n {vddd} 281.250n {vddd} 281.450n 0)
VDNP0   dnp0    0       pwl(0 0 234.375n 0 234.575n {vddd} 281.250n {vddd} 281.450n 0)
VDNN4   dnn4    0       pwl(0 0 359.375n 0 359.575n {vddd} 531.250n {vddd} 531.450n 0)
VDNN3   dnn3    0       pwl(0 0 390.625n 0 390.825n {vddd} 531.250n {vddd} 531.450n 0)
VDNN2   dnn2    0       pwl(0 0 421.875n 0 422.075n {vddd} 531.250n {vddd} 531.450n 0)
VDNN1   dnn1    0       pwl(0 0 453.125n 0 453.325n {vddd} 531.250n {vddd} 531.450n 0)
VDNN0   dnn0    0       pwl(0 0 484.375n 0 484.575n {vddd} 531.250n {vddd} 531.450n 0)

* ------------------------------------------------------------------------------
* Common-mode sweeps
* ------------------------------------------------------------------------------
* Two more comparators on top plates of their own, clocked from 10 ns, take
* one decision a level with +1 and -1 mV in turn. One sweep rises from 0.6 V
* to 1.4 V in steps of 40 mV and the other falls to 0.2 V in steps of 20 mV,
* so an edge found at either end means no wrong decision up to there. The
* levels change at the falling clock edges. The bottom plates carry them
* scaled up by 1/0.9 for the attenuation, and the top plates are held at
* 0.6 V through 1 Gohm, so they float during the sweep.
VCLK    clk     0       pulse(0 {vddd} 10n 200p 200p 15.425n 31.25n)
VHOLD   hold    0       0.6
VUPP    upbp    0       pwl(0 0.6 3.000n 0.6 3.200n 0.600556 25.625n 0.600556 25.825n 0.643889
+ 56.875n 0.643889 57.075n 0.689444 88.125n 0.689444 88.325n 0.732778 119.375n 0.732778
+ 119.575n 0.778333 150.625n 0.778333 150.825n 0.821667 181.875n 0.821667 182.075n 0.867222
+ 213.125n 0.867222 213.325n 0.910556 244.375n 0.910556 244.575n 0.956111 275.625n 0.956111
+ 275.825n 0.999444 306.875n 0.999444 307.075n 1.045000 338.125n 1.045000 338.325n 1.088333
+ 369.375n 1.088333 369.575n 1.133889 400.625n 1.133889 400.825n 1.177222 431.875n 1.177222
+ 432.075n 1.222778 463.125n 1.222778 463.325n 1.266111 494.375n 1.266111 494.575n 1.311667
+ 525.625n 1.311667 525.825n 1.355000 556.875n 1.355000 557.075n 1.400556 588.125n 1.400556
+ 588.325n 1.443889 619.375n 1.443889 619.575n 1.489444)
VUPN    upbn    0       pwl(0 0.6 3.000n 0.6 3.200n 0.599444 25.625n 0.599444 25.825n 0.645000
+ 56.875n 0.645000 57.075n 0.688333 88.125n 0.688333 88.325n 0.733889 119.375n 0.733889
+ 119.575n 0.777222 150.625n 0.777222 150.825n 0.822778 181.875n 0.822778 182.075n 0.866111
+ 213.125n 0.866111 213.325n 0.911667 244.375n 0.911667 244.575n 0.955000 275.625n 0.955000
+ 275.825n 1.000556 306.875n 1.000556 307.075n 1.043889 338.125n 1.043889 338.325n 1.089444
+ 369.375n 1.089444 369.575n 1.132778 400.625n 1.132778 400.825n 1.178333 431.875n 1.178333
+ 432.075n 1.221667 463.125n 1.221667 463.325n 1.267222 494.375n 1.267222 494.575n 1.310556
+ 525.625n 1.310556 525.825n 1.356111 556.875n 1.356111 557.075n 1.399444 588.125n 1.399444
+ 588.325n 1.445000 619.375n 1.445000 619.575n 1.488333)
VDOWNP  downbp  0       pwl(0 0.6 3.000n 0.6 3.200n 0.600556 25.625n 0.600556 25.825n 0.577222
+ 56.875n 0.577222 57.075n 0.556111 88.125n 0.556111 88.325n 0.532778 119.375n 0.532778
+ 119.575n 0.511667 150.625n 0.511667 150.825n 0.488333 181.875n 0.488333 182.075n 0.467222
+ 213.125n 0.467222 213.325n 0.443889 244.375n 0.443889 244.575n 0.422778 275.625n 0.422778
+ 275.825n 0.399444 306.875n 0.399444 307.075n 0.378333 338.125n 0.378333 338.325n 0.355000
+ 369.375n 0.355000 369.575n 0.333889 400.625n 0.333889 400.825n 0.310556 431.875n 0.310556
+ 432.075n 0.289444 463.125n 0.289444 463.325n 0.266111 494.375n 0.266111 494.575n 0.245000
+ 525.625n 0.245000 525.825n 0.221667 556.875n 0.221667 557.075n 0.200556 588.125n 0.200556
+ 588.325n 0.177222 619.375n 0.177222 619.575n 0.156111)
VDOWNN  downbn  0       pwl(0 0.6 3.000n 0.6 3.200n 0.599444 25.625n 0.599444 25.825n 0.578333
+ 56.875n 0.578333 57.075n 0.555000 88.125n 0.555000 88.325n 0.533889 119.375n 0.533889
+ 119.575n 0.510556 150.625n 0.510556 150.825n 0.489444 181.875n 0.489444 182.075n 0.466111
+ 213.125n 0.466111 213.325n 0.445000 244.375n 0.445000 244.575n 0.421667 275.625n 0.421667
+ 275.825n 0.400556 306.875n 0.400556 307.075n 0.377222 338.125n 0.377222 338.325n 0.356111
+ 369.375n 0.356111 369.575n 0.332778 400.625n 0.332778 400.825n 0.311667 431.875n 0.311667
+ 432.075n 0.288333 463.125n 0.288333 463.325n 0.267222 494.375n 0.267222 494.575n 0.243889
+ 525.625n 0.243889 525.825n 0.222778 556.875n 0.222778 557.075n 0.199444 588.125n 0.199444
+ 588.325n 0.178333 619.375n 0.178333 619.575n 0.155000)
RUPBP   upbp    upbpr   500
RUPBN   upbn    upbnr   500
RDOWNBP downbp  downbpr 500
RDOWNBN downbn  downbnr 500
XUPP    upp     upbpr   0       top_plate
XUPN    upn     upbnr   0       top_plate
XDOWNP  downp   downbpr 0       top_plate
XDOWNN  downn   downbnr 0       top_plate
RHUP    hold    upp     1G
RHUN    hold    upn     1G
RHDP    hold    downp   1G
RHDN    hold    downn   1G
XUP     vdda 0 upp upn clk pd upo upon comparator
XDOWN   vdda 0 downp downn clk pd downo downon comparator
CLUP    upo     0       10f
CLUPN   upon    0       10f
CLDOWN  downo   0       10f
CLDOWNN downon  0       10f

.control
set num_threads=1
save v(top2p) v(top2n) v(cmp2p) v(upp) v(upn) v(upo) v(downp) v(downn) v(downo)
tran 0.1n 670n 0 0.5n
wrdata range.txt v(top2p) v(top2n) v(cmp2p) v(upp) v(upn) v(upo) v(downp) v(downn) v(downo)
.endc
.end
