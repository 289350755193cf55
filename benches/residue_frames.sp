* ==============================================================================
* residue_frames.sp   Stage 1, residue amplifier and stage 2 over three frames
* ==============================================================================
* Included by a deck that sets vdd, vddd, vcm and the DC input vin.

.include ../build/leaves.spice
.include ../build/s1_dac.spice
.include ../build/residue_amp.spice
.include residue_error.sp

* The TOPS controls start low, so the top plates of both stages float at the
* operating point, which stalled on some mismatch samples. They and the
* amplifier's inner plates, which PD parks, are tied to VCM through 1 Gohm,
* which moves a residue by under 10 uV, and they start there.
.option rshunt=1e12
.nodeset v(xamp.xp)=0.6 v(xamp.xn)=0.6 v(xamp.fp)=0.6 v(xamp.fn)=0.6 v(topp)=0.6 v(topn)=0.6
+ v(top2p)=0.6 v(top2n)=0.6 v(outp)=0.6 v(outn)=0.6 v(xamp.azp)=0.6 v(xamp.azn)=0.6 v(xamp.ctrl)=0.6
+ v(xs1p.xswitch.wi)=0.6 v(xs1n.xswitch.wi)=0.6
RFLXP     xamp.xp  vcm    1g
RFLXN     xamp.xn  vcm    1g
RFLFP     xamp.fp  vcm    1g
RFLFN     xamp.fn  vcm    1g
RFLTP     topp     vcm    1g
RFLTN     topn     vcm    1g
RFL2P     top2p    vcm    1g
RFL2N     top2n    vcm    1g

* ------------------------------------------------------------------------------
* Supplies, references and bias
* ------------------------------------------------------------------------------
VDDA      vdda     0      {vdd}
VDDD      vddd     0      {vddd}
VREFPS    vrefps   0      0.85
VREFNS    vrefns   0      0.35
VCMS      vcms     0      {vcm}
RREFP     vrefps   vrefp  50
RREFN     vrefns   vrefn  50
RCM       vcms     vcm    50
XDECAP    vrefp vrefn vcm 0 ref_decap
VIBS      ibsup    0      1.5
IBIAS     ibsup    ibias  10u
XBIAS     vdda 0 ibias pd vbn vbp vbpc bias

* ------------------------------------------------------------------------------
* Input, DC per frame through the source resistance
* ------------------------------------------------------------------------------
* Frames 0 and 2 take -vin against code 15, frame 1 takes +vin against code
* 16, and stage 2 holds the opposite pattern from the frame before.
VINP      vinps    0      pwl(0.000n {vcm + -1 * vin / 2} 499.800n {vcm + -1 * vin / 2} 500.000n {vcm + 1 * vin / 2} 999.800n {vcm + 1 * vin / 2} 1000.000n {vcm + -1 * vin / 2} 1499.800n {vcm + -1 * vin / 2})
VINN      vinns    0      pwl(0.000n {vcm - -1 * vin / 2} 499.800n {vcm - -1 * vin / 2} 500.000n {vcm - 1 * vin / 2} 999.800n {vcm - 1 * vin / 2} 1000.000n {vcm - -1 * vin / 2} 1499.800n {vcm - -1 * vin / 2})
RINP      vinps    vinp   500
RINN      vinns    vinn   500

* ------------------------------------------------------------------------------
* Stage 1, residue amplifier and stage 2
* ------------------------------------------------------------------------------
* The bootstrap cell drives VG of each DAC half, as in the converter.
XBSP      vdda 0 vinp sample1 vgp bootstrap
XBSN      vdda 0 vinn sample1 vgn bootstrap
XS1P      vddd 0 vinp vgp topp vrefp vrefn vcm tops1 up4 up3 up2 up1 up0 dn4 dn3 dn2 dn1 dn0 hold1 s1_dac
XS1N      vddd 0 vinn vgn topn vrefp vrefn vcm tops1 dn4 dn3 dn2 dn1 dn0 up4 up3 up2 up1 up0 hold1 s1_dac

XAMP      vdda 0 topp topn outp outn vcm vbn vbp vbpc hold_a rst amp refresh pd residue_amp

XS2P      vddd 0 outp top2p vrefp vrefn vcm tops2 sample2 set2 park2 dn2p4 dn2p3 dn2p2 dn2p1 dn2p0 s2_dac
XS2N      vddd 0 outn top2n vrefp vrefn vcm tops2 sample2 set2 park2 dn2n4 dn2n3 dn2n2 dn2n1 dn2n0 s2_dac

* Comparators with their clocks parked, and the top level's wire loads
VCKPARK   ckpark   0      0
XCMP1     vdda 0 topn topp ckpark pd cmp1p cmp1n comparator
XCMP2     vdda 0 top2n top2p ckpark pd cmp2p cmp2n comparator
XCW1      topp     0      cparasitic C=25f
XCW2      topn     0      cparasitic C=25f
XCW3      outp     0      cparasitic C=20f
XCW4      outn     0      cparasitic C=20f
XCW5      top2p    0      cparasitic C=10f
XCW6      top2n    0      cparasitic C=10f
XCW7      vgp      0      cparasitic C=15f
XCW8      vgn      0      cparasitic C=15f

* Residue error at the amplifier output
XERROR    outp outn vinps vinns xs1p.bot4 xs1p.bot3 xs1p.bot2 xs1p.bot1 xs1p.bot0 xs1p.botd
+ xs1n.bot4 xs1n.bot3 xs1n.bot2 xs1n.bot1 xs1n.bot0 xs1n.botd residue_error residue_error

* ------------------------------------------------------------------------------
* Controls, 200 ps edges at VDDD level
* ------------------------------------------------------------------------------
* PD is high for the first 5 ns so that the operating point starts with every
* CMFB capacitor at VCM.
VPD       pd       0      pwl(0 {vddd} 5n {vddd} 5.2n 0)
VSAMPLE1  sample1  0      pwl(0.000n 0 15.625n 0 15.825n {vddd} 93.750n {vddd} 93.950n 0
+ 515.625n 0 515.825n {vddd} 593.750n {vddd} 593.950n 0 1015.625n 0 1015.825n {vddd} 1093.750n
+ {vddd} 1093.950n 0)
VTOPS1    tops1    0      pwl(0.000n 0 15.625n 0 15.825n {vddd} 78.125n {vddd} 78.325n 0
+ 515.625n 0 515.825n {vddd} 578.125n {vddd} 578.325n 0 1015.625n 0 1015.825n {vddd} 1078.125n
+ {vddd} 1078.325n 0)
VHOLD1    hold1    0      pwl(0.000n 0 109.375n 0 109.575n {vddd} 500.000n {vddd} 500.200n 0
+ 609.375n 0 609.575n {vddd} 1000.000n {vddd} 1000.200n 0 1109.375n 0 1109.575n {vddd} 1500.000n
+ {vddd} 1500.200n 0)
VHOLDA    hold_a   0      pwl(0.000n 0 15.625n 0 15.825n {vddd} 265.625n {vddd} 265.825n 0
+ 515.625n 0 515.825n {vddd} 765.625n {vddd} 765.825n 0 1015.625n 0 1015.825n {vddd} 1265.625n
+ {vddd} 1265.825n 0)
VRST      rst      0      pwl(0.000n 0 15.625n 0 15.825n {vddd} 281.250n {vddd} 281.450n 0
+ 515.625n 0 515.825n {vddd} 781.250n {vddd} 781.450n 0 1015.625n 0 1015.825n {vddd} 1281.250n
+ {vddd} 1281.450n 0)
VREFRESH  refresh  0      pwl(0.000n 0 31.250n 0 31.450n {vddd} 46.875n {vddd} 47.075n 0 62.500n
+ 0 62.700n {vddd} 78.125n {vddd} 78.325n 0 93.750n 0 93.950n {vddd} 109.375n {vddd} 109.575n 0
+ 125.000n 0 125.200n {vddd} 140.625n {vddd} 140.825n 0 156.250n 0 156.450n {vddd} 171.875n
+ {vddd} 172.075n 0 187.500n 0 187.700n {vddd} 203.125n {vddd} 203.325n 0 218.750n 0 218.950n
+ {vddd} 234.375n {vddd} 234.575n 0 250.000n 0 250.200n {vddd} 265.625n {vddd} 265.825n 0
+ 531.250n 0 531.450n {vddd} 546.875n {vddd} 547.075n 0 562.500n 0 562.700n {vddd} 578.125n
+ {vddd} 578.325n 0 593.750n 0 593.950n {vddd} 609.375n {vddd} 609.575n 0 625.000n 0 625.200n
+ {vddd} 640.625n {vddd} 640.825n 0 656.250n 0 656.450n {vddd} 671.875n {vddd} 672.075n 0
+ 687.500n 0 687.700n {vddd} 703.125n {vddd} 703.325n 0 718.750n 0 718.950n {vddd} 734.375n
+ {vddd} 734.575n 0 750.000n 0 750.200n {vddd} 765.625n {vddd} 765.825n 0 1031.250n 0 1031.450n
+ {vddd} 1046.875n {vddd} 1047.075n 0 1062.500n 0 1062.700n {vddd} 1078.125n {vddd} 1078.325n 0
+ 1093.750n 0 1093.950n {vddd} 1109.375n {vddd} 1109.575n 0 1125.000n 0 1125.200n {vddd}
+ 1140.625n {vddd} 1140.825n 0 1156.250n 0 1156.450n {vddd} 1171.875n {vddd} 1172.075n 0
+ 1187.500n 0 1187.700n {vddd} 1203.125n {vddd} 1203.325n 0 1218.750n 0 1218.950n {vddd}
+ 1234.375n {vddd} 1234.575n 0 1250.000n 0 1250.200n {vddd} 1265.625n {vddd} 1265.825n 0)
VAMP      amp      0      pwl(0.000n 0 281.250n 0 281.450n {vddd} 499.800n {vddd} 500.000n 0
+ 781.250n 0 781.450n {vddd} 999.800n {vddd} 1000.000n 0 1281.250n 0 1281.450n {vddd} 1499.800n
+ {vddd} 1500.000n 0)
VPARK2    park2    0      pwl(0.000n 0 218.750n 0 218.950n {vddd} 281.250n {vddd} 281.450n 0
+ 718.750n 0 718.950n {vddd} 781.250n {vddd} 781.450n 0 1218.750n 0 1218.950n {vddd} 1281.250n
+ {vddd} 1281.450n 0)
VTOPS2    tops2    0      pwl(0.000n 0 218.750n 0 218.950n {vddd} 484.375n {vddd} 484.575n 0
+ 718.750n 0 718.950n {vddd} 984.375n {vddd} 984.575n 0 1218.750n 0 1218.950n {vddd} 1484.375n
+ {vddd} 1484.575n 0)
VSAMPLE2  sample2  0      pwl(0.000n 0 281.250n 0 281.450n {vddd} 499.800n {vddd} 500.000n 0
+ 781.250n 0 781.450n {vddd} 999.800n {vddd} 1000.000n 0 1281.250n 0 1281.450n {vddd} 1499.800n
+ {vddd} 1500.000n 0)
VSET2     set2     0      pwl(0.000n 0 15.625n 0 15.825n {vddd} 218.750n {vddd} 218.950n 0
+ 515.625n 0 515.825n {vddd} 718.750n {vddd} 718.950n 0 1015.625n 0 1015.825n {vddd} 1218.750n
+ {vddd} 1218.950n 0)
VUP4      up4      0      pwl(0.000n 0 640.625n 0 640.825n {vddd} 999.800n {vddd} 1000.000n 0)
VDN4      dn4      0      pwl(0.000n 0 140.625n 0 140.825n {vddd} 499.800n {vddd} 500.000n 0
+ 1140.625n 0 1140.825n {vddd} 1499.800n {vddd} 1500.000n 0)
VUP3      up3      0      pwl(0.000n 0 171.875n 0 172.075n {vddd} 499.800n {vddd} 500.000n 0
+ 1171.875n 0 1172.075n {vddd} 1499.800n {vddd} 1500.000n 0)
VDN3      dn3      0      pwl(0.000n 0 671.875n 0 672.075n {vddd} 999.800n {vddd} 1000.000n 0)
VUP2      up2      0      pwl(0.000n 0 203.125n 0 203.325n {vddd} 499.800n {vddd} 500.000n 0
+ 1203.125n 0 1203.325n {vddd} 1499.800n {vddd} 1500.000n 0)
VDN2      dn2      0      pwl(0.000n 0 703.125n 0 703.325n {vddd} 999.800n {vddd} 1000.000n 0)
VUP1      up1      0      pwl(0.000n 0 234.375n 0 234.575n {vddd} 499.800n {vddd} 500.000n 0
+ 1234.375n 0 1234.575n {vddd} 1499.800n {vddd} 1500.000n 0)
VDN1      dn1      0      pwl(0.000n 0 734.375n 0 734.575n {vddd} 999.800n {vddd} 1000.000n 0)
VUP0      up0      0      pwl(0.000n 0 265.625n 0 265.825n {vddd} 499.800n {vddd} 500.000n 0
+ 1265.625n 0 1265.825n {vddd} 1499.800n {vddd} 1500.000n 0)
VDN0      dn0      0      pwl(0.000n 0 765.625n 0 765.825n {vddd} 999.800n {vddd} 1000.000n 0)
VDN2P4    dn2p4    0      pwl(0.000n 0 546.875n 0 547.075n {vddd} 718.750n {vddd} 718.950n 0)
VDN2N4    dn2n4    0      pwl(0.000n 0 46.875n 0 47.075n {vddd} 218.750n {vddd} 218.950n 0
+ 1046.875n 0 1047.075n {vddd} 1218.750n {vddd} 1218.950n 0)
VDN2P3    dn2p3    0      pwl(0.000n 0 578.125n 0 578.325n {vddd} 718.750n {vddd} 718.950n 0)
VDN2N3    dn2n3    0      pwl(0.000n 0 78.125n 0 78.325n {vddd} 218.750n {vddd} 218.950n 0
+ 1078.125n 0 1078.325n {vddd} 1218.750n {vddd} 1218.950n 0)
VDN2P2    dn2p2    0      pwl(0.000n 0 609.375n 0 609.575n {vddd} 718.750n {vddd} 718.950n 0)
VDN2N2    dn2n2    0      pwl(0.000n 0 109.375n 0 109.575n {vddd} 218.750n {vddd} 218.950n 0
+ 1109.375n 0 1109.575n {vddd} 1218.750n {vddd} 1218.950n 0)
VDN2P1    dn2p1    0      pwl(0.000n 0 640.625n 0 640.825n {vddd} 718.750n {vddd} 718.950n 0)
VDN2N1    dn2n1    0      pwl(0.000n 0 140.625n 0 140.825n {vddd} 218.750n {vddd} 218.950n 0
+ 1140.625n 0 1140.825n {vddd} 1218.750n {vddd} 1218.950n 0)
VDN2P0    dn2p0    0      pwl(0.000n 0 671.875n 0 672.075n {vddd} 718.750n {vddd} 718.950n 0)
VDN2N0    dn2n0    0      pwl(0.000n 0 171.875n 0 172.075n {vddd} 218.750n {vddd} 218.950n 0
+ 1171.875n 0 1172.075n {vddd} 1218.750n {vddd} 1218.950n 0)
