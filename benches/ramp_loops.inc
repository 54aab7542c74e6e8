* mr_ramp's reference loop and the local copy's loop, biased by mr_bias

* mr_ramp reference loop, opened at vi_g, which carries gates only
vlo ref_lo_src vssa 0.2
rlo ref_lo_src vref_lo 1k
vhi ref_hi_src vssa 0.8
rhi ref_hi_src vref_hi 1k
vrpd pd_src vssa 0
rrpd pd_src rpd 1k
xrbias rpd rib_buf rib_comp rib_ramp vdda vssa mr_bias
vrbuf rib_buf vdda 0
vrcomp rib_comp vdda 0

* awake, ramp held on the pin, trim at mid-scale
vgo go_src vssa 0
rgo go_src go 1k
vpre pre_src vssa 0
rpre pre_src pre 1k
vlow low_src vssa 0
vhigh high_src vssa {vdd}
rt0 low_src t0 1k
rt1 low_src t1 1k
rt2 low_src t2 1k
rt3 low_src t3 1k
rt4 low_src t4 1k
rt5 low_src t5 1k
rt6 low_src t6 1k
rt7 high_src t7 1k
xramp vref_lo vref_hi go pre t0 t1 t2 t3 t4 t5 t6 t7 vi_o vi_g ramp rib_ramp rpd vdda vssa mr_ramp
vrinj vi_g vi_o dc 0 ac 1
* every strap RCF is opened in the control block, so this copy is closed here
vcfb_ramp xramp.cfb xramp.copy dc 0
ccomp_ramp ramp vssa 30f
cwire_ramp ramp vssa 50f

* local copy of vref_lo, loop opened at the metal1 strap RCF between the output
* and its feedback gate: with the ramp on the copy (first reset step) and with
* the ramp on the pin, where the copy has no load
.subckt copy_loop vdda vssa pre_level=0
vlo ref_lo_src vssa 0.2
rlo ref_lo_src vref_lo 1k
vhi ref_hi_src vssa 0.8
rhi ref_hi_src vref_hi 1k
vpd pd_src vssa 0
rpd pd_src pd 1k
xbias pd ib_buf ib_comp ib vdda vssa mr_bias
vbuf ib_buf vdda 0
vcomp ib_comp vdda 0
vgo go_src vssa 0
rgo go_src go 1k
vpre pre_src vssa {pre_level}
rpre pre_src pre 1k
vlow low_src vssa 0
vhigh high_src vssa {vdd}
rt0 low_src t0 1k
rt1 low_src t1 1k
rt2 low_src t2 1k
rt3 low_src t3 1k
rt4 low_src t4 1k
rt5 low_src t5 1k
rt6 low_src t6 1k
rt7 high_src t7 1k
xramp vref_lo vref_hi go pre t0 t1 t2 t3 t4 t5 t6 t7 vi vi ramp ib pd vdda vssa mr_ramp
ccomp_ramp ramp vssa 30f
cwire_ramp ramp vssa 50f
.ends

xcopy_loaded vdda vssa copy_loop pre_level={vdd}
xcopy_free vdda vssa copy_loop pre_level=0
vcinj_loaded xcopy_loaded.xramp.cfb xcopy_loaded.xramp.copy dc 0 ac 1
vcinj_free xcopy_free.xramp.cfb xcopy_free.xramp.copy dc 0 ac 1
