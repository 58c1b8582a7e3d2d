* loop state near lock, from the tt lock run
.ic v(xdut.xcore.vc)={v_lock} v(xdut.xcore.vr)={v_lock}
+ v(xdut.xcore.xholdc.hold1)={v_lock} v(xdut.xcore.hold2_c)={v_lock}
+ v(xdut.xcore.xholdr.hold1)={v_lock} v(xdut.xcore.hold2_r)={v_lock}
+ v(xdut.vctl)={vctl_lock} v(xdut.xcore.zout)={vctl_lock}
