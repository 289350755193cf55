* ==============================================================================
* amp_switches.sp   On-resistance of the residue amplifier's switches
* ==============================================================================

.include ../build/residue_amp.spice

.param vdd=1.2 vddd=1.2

* ------------------------------------------------------------------------------
* Supplies, references and bias
* ------------------------------------------------------------------------------
VDDA      vdda     0      {vdd}
VDDD      vddd     0      {vddd}
VCMS      vcms     0      0.6
RCM       vcms     vcm    50
VIBS      ibsup    0      1.5
IBIAS     ibsup    ibias  10u
VON       on       0      {vddd}
VOFF      off      0      0
XBIAS     vdda 0 ibias off vbn vbp vbpc bias

* ------------------------------------------------------------------------------
* Three amplifiers, in reset, in amplification and in PD
* ------------------------------------------------------------------------------
* The inputs sit at VCM, as the top plates do, and the outputs are loaded as
* in the converter.
XRESET    vdda 0 vcm vcm outp_r outn_r vcm vbn vbp vbpc on on off on off residue_amp
XAMPLIFY  vdda 0 vcm vcm outp_a outn_a vcm vbn vbp vbpc off off on off off residue_amp
XSLEEP    vdda 0 vcm vcm outp_s outn_s vcm vbn vbp vbpc off off off off on residue_amp
CLRP      outp_r   0      0.4p
CLRN      outn_r   0      0.4p
CLAP      outp_a   0      0.4p
CLAN      outn_a   0      0.4p
CLSP      outp_s   0      0.4p
CLSN      outn_s   0      0.4p

* ------------------------------------------------------------------------------
* Resistance of each transmission gate at the operating point
* ------------------------------------------------------------------------------
.control
set num_threads=1
op
define tg(n, p) 1 / (n + p) / 1000
let hold_kohm = tg(@n.xreset.xswitch.xmsh1n.nsg13_lv_nmos[gds], @n.xreset.xswitch.xmsh1p.nsg13_lv_pmos[gds])
let reset_kohm = tg(@n.xreset.xswitch.xmsr1n.nsg13_lv_nmos[gds], @n.xreset.xswitch.xmsr1p.nsg13_lv_pmos[gds])
let nulling_kohm = tg(@n.xreset.xswitch.xmsz1n.nsg13_lv_nmos[gds], @n.xreset.xswitch.xmsz1p.nsg13_lv_pmos[gds])
let refresh_vcm_kohm = tg(@n.xreset.xswitch.xmsa1n.nsg13_lv_nmos[gds], @n.xreset.xswitch.xmsa1p.nsg13_lv_pmos[gds])
let refresh_vbn_kohm = 1 / @n.xreset.xswitch.xmsb1.nsg13_lv_nmos[gds] / 1000
let isolation_kohm = tg(@n.xamplify.xswitch.xmsi1n.nsg13_lv_nmos[gds], @n.xamplify.xswitch.xmsi1p.nsg13_lv_pmos[gds])
let feedback_kohm = tg(@n.xamplify.xswitch.xmsf1n.nsg13_lv_nmos[gds], @n.xamplify.xswitch.xmsf1p.nsg13_lv_pmos[gds])
let refresh_output_kohm = tg(@n.xamplify.xswitch.xmso1n.nsg13_lv_nmos[gds], @n.xamplify.xswitch.xmso1p.nsg13_lv_pmos[gds])
let refresh_ctrl_kohm = 1 / @n.xamplify.xswitch.xmsc1.nsg13_lv_nmos[gds] / 1000
let park_output_kohm = tg(@n.xsleep.xswitch.xmsk1n.nsg13_lv_nmos[gds], @n.xsleep.xswitch.xmsk1p.nsg13_lv_pmos[gds])
let park_nulling_kohm = tg(@n.xsleep.xswitch.xmszk1n.nsg13_lv_nmos[gds], @n.xsleep.xswitch.xmszk1p.nsg13_lv_pmos[gds])
let park_ctrl_kohm = 1 / @n.xsleep.xswitch.xmsck.nsg13_lv_nmos[gds] / 1000
print hold_kohm reset_kohm nulling_kohm refresh_vcm_kohm refresh_vbn_kohm isolation_kohm feedback_kohm
print refresh_output_kohm refresh_ctrl_kohm park_output_kohm park_nulling_kohm park_ctrl_kohm
.endc

.end
