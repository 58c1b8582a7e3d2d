* loop state near lock
.ic v(xdut.xcore.vc)={v_c} v(xdut.xcore.vr)={v_r}
+ v(xdut.xcore.xholdc_hold1)={v_hc} v(xdut.xcore.hold2_c)={v_hc}
+ v(xdut.xcore.xholdr_hold1)={v_hr} v(xdut.xcore.hold2_r)={v_hr}
+ v(xdut.vctl)={vctl_lock} v(xdut.xcore.zout)={vctl_lock}

* a 10 fC kick into the ring, because the operating point leaves it balanced
ikick 0 xdut.xvco.ring0 pulse(0 2u 1n 1n 1n 5n 1)
