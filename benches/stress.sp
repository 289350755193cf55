* ==============================================================================
* stress.sp   Terminal voltages of the bootstraps and input switches
* ==============================================================================

.param vdd=1.2 vddd=1.2 vcm=0.6
.include ../build/s1_dac.spice

* ------------------------------------------------------------------------------
* Supplies and references
* ------------------------------------------------------------------------------
* VSS is a named node so that the check below can read its voltage.
VGND      vss      0      0
VDDA      vdda     0      {vdd}
VDDD      vddd     0      {vddd}
VREFPS    vrefps   0      0.85
VREFNS    vrefns   0      0.35
VCMS      vcms     0      {vcm}
RREFP     vrefps   vrefp  50
RREFN     vrefns   vrefn  50
RCM       vcms     vcm    50
XDECAP    vrefp vrefn vcm vss ref_decap

* ------------------------------------------------------------------------------
* Input, full scale of each sign through the source resistance
* ------------------------------------------------------------------------------
* The input turns over during the conversion of frame 1, at 2.5 V/us.
VINP      vinps    0      pwl(0 0.85 300n 0.85 500n 0.35)
VINN      vinns    0      pwl(0 0.35 300n 0.35 500n 0.85)
RINP      vinps    vinp   500
RINN      vinns    vinn   500

* ------------------------------------------------------------------------------
* Bootstraps and first-stage DAC halves
* ------------------------------------------------------------------------------
XBSP      vdda vss vinp sample1 vgp bootstrap
XBSN      vdda vss vinn sample1 vgn bootstrap
XS1P      vddd vss vinp vgp topp vrefp vrefn vcm tops1 up4 up3 up2 up1 up0 dn4 dn3 dn2 dn1 dn0 hold1 s1_dac
XS1N      vddd vss vinn vgn topn vrefp vrefn vcm tops1 dn4 dn3 dn2 dn1 dn0 up4 up3 up2 up1 up0 hold1 s1_dac

* ------------------------------------------------------------------------------
* Controls, 200 ps edges at VDDD level
* ------------------------------------------------------------------------------
* Frames start at 20 ns and 520 ns. Before each sampling the bottom plates
* sit at the reference opposite to the new input, so that VG rises against
* the widest plate swing: the lead-in sets them with DN, frame 1 ends with UP.
* TOPS is on in the lead-in so that the top plates have a DC path.
VSAMPLE1  sample1  0      pwl(0 0 35.625n 0 35.825n {vddd} 113.75n {vddd} 113.95n 0
+ 535.625n 0 535.825n {vddd} 613.75n {vddd} 613.95n 0)
VTOPS1    tops1    0      pwl(0 {vddd} 19.8n {vddd} 20n 0 35.625n 0 35.825n {vddd} 98.125n {vddd} 98.325n 0
+ 535.625n 0 535.825n {vddd} 598.125n {vddd} 598.325n 0)
VHOLD1    hold1    0      pwl(0 {vddd} 19.8n {vddd} 20n 0 129.375n 0 129.575n {vddd}
+ 519.8n {vddd} 520n 0 629.375n 0 629.575n {vddd})
VUP4      up4      0      pwl(0 0 160.625n 0 160.825n {vddd} 519.8n {vddd} 520n 0)
VUP3      up3      0      pwl(0 0 191.875n 0 192.075n {vddd} 519.8n {vddd} 520n 0)
VUP2      up2      0      pwl(0 0 223.125n 0 223.325n {vddd} 519.8n {vddd} 520n 0)
VUP1      up1      0      pwl(0 0 254.375n 0 254.575n {vddd} 519.8n {vddd} 520n 0)
VUP0      up0      0      pwl(0 0 285.625n 0 285.825n {vddd} 519.8n {vddd} 520n 0)
VDN4      dn4      0      pwl(0 {vddd} 19.8n {vddd} 20n 0 660.625n 0 660.825n {vddd})
VDN3      dn3      0      pwl(0 {vddd} 19.8n {vddd} 20n 0 691.875n 0 692.075n {vddd})
VDN2      dn2      0      pwl(0 {vddd} 19.8n {vddd} 20n 0 723.125n 0 723.325n {vddd})
VDN1      dn1      0      pwl(0 {vddd} 19.8n {vddd} 20n 0 754.375n 0 754.575n {vddd})
VDN0      dn0      0      pwl(0 {vddd} 19.8n {vddd} 20n 0 785.625n 0 785.825n {vddd})

.control
set num_threads=1
tran 0.02n 820n 0 0.05n

* ------------------------------------------------------------------------------
* Devices and their terminals
* ------------------------------------------------------------------------------
* Each row is a device and its drain, gate, source and bulk. Capacitors and
* the isolated wells fill the four places with their own nodes. The wiring
* loads are left out, since they stand for metal over the field.
set devices = (
+ xbsp.mip1  xbsp.sb    sample1    vdda       vdda
+ xbsp.min1  xbsp.sb    sample1    vss        vss
+ xbsp.csb   xbsp.sb    vss        xbsp.sb    vss
+ xbsp.mip2  xbsp.sa    xbsp.sb    vdda       vdda
+ xbsp.min2  xbsp.sa    xbsp.sb    vss        vss
+ xbsp.ca    xbsp.sa    vss        xbsp.sa    vss
+ xbsp.mip3  xbsp.sbo   xbsp.sa    vdda       vdda
+ xbsp.min3  xbsp.sbo   xbsp.sa    vss        vss
+ xbsp.co    xbsp.sbo   vss        xbsp.sbo   vss
+ xbsp.mip6  xbsp.sq    xbsp.sbo   vdda       vdda
+ xbsp.min6  xbsp.sq    xbsp.sbo   vss        vss
+ xbsp.cq    xbsp.sq    vss        xbsp.sq    vss
+ xbsp.mip7  xbsp.sbod  xbsp.sq    vdda       vdda
+ xbsp.min7  xbsp.sbod  xbsp.sq    vss        vss
+ xbsp.cd    xbsp.sbod  vss        xbsp.sbod  vss
+ xbsp.mip4  xbsp.sc    sample1    vdda       vdda
+ xbsp.min4  xbsp.sc    sample1    vss        vss
+ xbsp.cc    xbsp.sc    vss        xbsp.sc    vss
+ xbsp.mip5  xbsp.s     xbsp.sc    vdda       vdda
+ xbsp.min5  xbsp.s     xbsp.sc    vss        vss
+ xbsp.cs    xbsp.s     vss        xbsp.s     vss
+ xbsp.cb    xbsp.t     xbsp.b     xbsp.t     xbsp.b
+ xbsp.cp    xbsp.b     vss        xbsp.b     vss
+ xbsp.mch   xbsp.t     vgp        vdda       xbsp.t
+ xbsp.mbd   xbsp.b     xbsp.sbo   vss        vss
+ xbsp.mbh   xbsp.b     xbsp.sbod  vss        vss
+ xbsp.min   xbsp.b     vgp        vinp       xbsp.b
+ xbsp.dw    xbsp.b     vdda       vss        vss
+ xbsp.mg    vgp        xbsp.x     xbsp.t     xbsp.t
+ xbsp.mxp   xbsp.x     xbsp.s     vdda       vdda
+ xbsp.mxa   xbsp.x     xbsp.s     xbsp.b     vss
+ xbsp.mxv   xbsp.x     vgp        vinp       xbsp.b
+ xbsp.cx    xbsp.x     vss        xbsp.x     vss
+ xbsp.mvb   vgp        xbsp.x     xbsp.b     xbsp.b
+ xbsp.cgt   xbsp.t     vgp        xbsp.t     vgp
+ xbsn.mip1  xbsn.sb    sample1    vdda       vdda
+ xbsn.min1  xbsn.sb    sample1    vss        vss
+ xbsn.csb   xbsn.sb    vss        xbsn.sb    vss
+ xbsn.mip2  xbsn.sa    xbsn.sb    vdda       vdda
+ xbsn.min2  xbsn.sa    xbsn.sb    vss        vss
+ xbsn.ca    xbsn.sa    vss        xbsn.sa    vss
+ xbsn.mip3  xbsn.sbo   xbsn.sa    vdda       vdda
+ xbsn.min3  xbsn.sbo   xbsn.sa    vss        vss
+ xbsn.co    xbsn.sbo   vss        xbsn.sbo   vss
+ xbsn.mip6  xbsn.sq    xbsn.sbo   vdda       vdda
+ xbsn.min6  xbsn.sq    xbsn.sbo   vss        vss
+ xbsn.cq    xbsn.sq    vss        xbsn.sq    vss
+ xbsn.mip7  xbsn.sbod  xbsn.sq    vdda       vdda
+ xbsn.min7  xbsn.sbod  xbsn.sq    vss        vss
+ xbsn.cd    xbsn.sbod  vss        xbsn.sbod  vss
+ xbsn.mip4  xbsn.sc    sample1    vdda       vdda
+ xbsn.min4  xbsn.sc    sample1    vss        vss
+ xbsn.cc    xbsn.sc    vss        xbsn.sc    vss
+ xbsn.mip5  xbsn.s     xbsn.sc    vdda       vdda
+ xbsn.min5  xbsn.s     xbsn.sc    vss        vss
+ xbsn.cs    xbsn.s     vss        xbsn.s     vss
+ xbsn.cb    xbsn.t     xbsn.b     xbsn.t     xbsn.b
+ xbsn.cp    xbsn.b     vss        xbsn.b     vss
+ xbsn.mch   xbsn.t     vgn        vdda       xbsn.t
+ xbsn.mbd   xbsn.b     xbsn.sbo   vss        vss
+ xbsn.mbh   xbsn.b     xbsn.sbod  vss        vss
+ xbsn.min   xbsn.b     vgn        vinn       xbsn.b
+ xbsn.dw    xbsn.b     vdda       vss        vss
+ xbsn.mg    vgn        xbsn.x     xbsn.t     xbsn.t
+ xbsn.mxp   xbsn.x     xbsn.s     vdda       vdda
+ xbsn.mxa   xbsn.x     xbsn.s     xbsn.b     vss
+ xbsn.mxv   xbsn.x     vgn        vinn       xbsn.b
+ xbsn.cx    xbsn.x     vss        xbsn.x     vss
+ xbsn.mvb   vgn        xbsn.x     xbsn.b     xbsn.b
+ xbsn.cgt   xbsn.t     vgn        xbsn.t     vgn
+ xs1p.xswitch.mi4    vinp                vgp                 xs1p.bot4           xs1p.xswitch.wi
+ xs1p.xswitch.mi3    vinp                vgp                 xs1p.bot3           xs1p.xswitch.wi
+ xs1p.xswitch.mi2    vinp                vgp                 xs1p.bot2           xs1p.xswitch.wi
+ xs1p.xswitch.mi1    vinp                vgp                 xs1p.bot1           xs1p.xswitch.wi
+ xs1p.xswitch.mi0    vinp                vgp                 xs1p.bot0           xs1p.xswitch.wi
+ xs1p.xswitch.mid    vinp                vgp                 xs1p.botd           xs1p.xswitch.wi
+ xs1p.xswitch.mwv    vinp                vgp                 xs1p.xswitch.wi     xs1p.xswitch.wi
+ xs1p.xswitch.mws    xs1p.xswitch.wi     hold1               vcm                 vss
+ xs1p.xswitch.dwi    xs1p.xswitch.wi     vddd                vss                 vss
+ xs1n.xswitch.mi4    vinn                vgn                 xs1n.bot4           xs1n.xswitch.wi
+ xs1n.xswitch.mi3    vinn                vgn                 xs1n.bot3           xs1n.xswitch.wi
+ xs1n.xswitch.mi2    vinn                vgn                 xs1n.bot2           xs1n.xswitch.wi
+ xs1n.xswitch.mi1    vinn                vgn                 xs1n.bot1           xs1n.xswitch.wi
+ xs1n.xswitch.mi0    vinn                vgn                 xs1n.bot0           xs1n.xswitch.wi
+ xs1n.xswitch.mid    vinn                vgn                 xs1n.botd           xs1n.xswitch.wi
+ xs1n.xswitch.mwv    vinn                vgn                 xs1n.xswitch.wi     xs1n.xswitch.wi
+ xs1n.xswitch.mws    xs1n.xswitch.wi     hold1               vcm                 vss
+ xs1n.xswitch.dwi    xs1n.xswitch.wi     vddd                vss                 vss
+ )
set terminals = ( drain gate source bulk )

* ------------------------------------------------------------------------------
* Largest voltage across any two terminals
* ------------------------------------------------------------------------------
* A list that is not whole prints no margin, so the row fails.
let rows = $#devices / 5
let largest = 0
set where = none
let row = 0
while row < rows
  let first = 1
  while first < 4
    let second = first + 1
    while second <= 4
      let ia = 5 * row + first + 1
      let ib = 5 * row + second + 1
      let idev = 5 * row + 1
      set na = $devices[$&ia]
      set nb = $devices[$&ib]
      let across = vecmax(abs(v($na) - v($nb)))
      if across > largest
        let largest = across
        set device = $devices[$&idev]
        set ta = $terminals[$&first]
        set tb = $terminals[$&second]
        set where = "$device $ta to $tb"
      end
      let second = second + 1
    end
    let first = first + 1
  end
  let row = row + 1
end

let vdda_v = vecmax(v(vdda))
let largest_v = largest
let margin_mv = 1000 * (vdda_v - largest)
if rows eq 88
  echo "largest_v = $&largest_v"
  echo "margin_mv = $&margin_mv"
  echo "largest across $where"
else
  echo "Error: the device list holds $&rows rows, not 88, so no margin is printed"
end
.endc

.end
