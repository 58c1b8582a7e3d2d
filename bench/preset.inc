* bench presets that pull the loop near lock for the first microsecond
* with preset_on at 0 the switches never close (control at most 1 V), so start-up runs see nothing
.model preset_switch sw vt=1.5 vh=0.1 ron=1k roff=1e15
vpreset_pulse preset_control preset_base pwl(0 1 1u 1 1.01u 0)
vpreset_on preset_base 0 dc 0
vpreset_vc preset_vc 0 dc {v_lock}
vpreset_vctl preset_vctl 0 dc {vctl_lock}
spreset1 xdut.xcore.vc preset_vc preset_control 0 preset_switch
spreset2 xdut.xcore.hold2_c preset_vc preset_control 0 preset_switch
spreset3 xdut.xcore.hold2_r preset_vc preset_control 0 preset_switch
spreset4 xdut.vctl preset_vctl preset_control 0 preset_switch
spreset5 xdut.xcore.zout preset_vctl preset_control 0 preset_switch
