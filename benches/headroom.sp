* headroom: summing levels, sink and dac room above saturation at the held code, core as schematic

.param amp=0 freq=2k
.include fixture.inc
xdut inp inn outp outn vcm iref trim0 trim1 trim2 trim3 trim4 vdd 0 lpf
vdd vdd 0 {vdd}

.include trim.inc

* the sinks' inner nodes exist only in the core's schematic, so this bench runs with --schematic
* a sink unit saturates at its drain-end finger, whose drain-source voltage is compared with its vdss
.control
op

let least = 10
foreach sink xk1p1 xk1p2 xk1p3 xk1p4 xk1p5 xk1p6
  let margin = v(xdut.s1p) - v(xdut.xbody.xcore.{$sink}.m1) - @n.xdut.xbody.xcore.{$sink}.xm1.nsg13_hv_nmos[vdss]
  if margin < least
    let least = margin
  end
end
let sink_s1p_margin_mv = least * 1000
echo "sink_s1p_margin_mv = $&sink_s1p_margin_mv"

let least = 10
foreach sink xk1n1 xk1n2 xk1n3 xk1n4 xk1n5 xk1n6
  let margin = v(xdut.s1n) - v(xdut.xbody.xcore.{$sink}.m1) - @n.xdut.xbody.xcore.{$sink}.xm1.nsg13_hv_nmos[vdss]
  if margin < least
    let least = margin
  end
end
let sink_s1n_margin_mv = least * 1000
echo "sink_s1n_margin_mv = $&sink_s1n_margin_mv"

let least = 10
foreach sink xk2p1 xk2p2
  let margin = v(xdut.s2p) - v(xdut.xbody.xcore.{$sink}.m1) - @n.xdut.xbody.xcore.{$sink}.xm1.nsg13_hv_nmos[vdss]
  if margin < least
    let least = margin
  end
end
let sink_s2p_margin_mv = least * 1000
echo "sink_s2p_margin_mv = $&sink_s2p_margin_mv"

let least = 10
foreach sink xk2n1 xk2n2
  let margin = v(xdut.s2n) - v(xdut.xbody.xcore.{$sink}.m1) - @n.xdut.xbody.xcore.{$sink}.xm1.nsg13_hv_nmos[vdss]
  if margin < least
    let least = margin
  end
end
let sink_s2n_margin_mv = least * 1000
echo "sink_s2n_margin_mv = $&sink_s2n_margin_mv"

let least = 10
foreach sink xkm
  let margin = v(xdut.xbody.nsg) - v(xdut.xbody.xcore.{$sink}.m1) - @n.xdut.xbody.xcore.{$sink}.xm1.nsg13_hv_nmos[vdss]
  if margin < least
    let least = margin
  end
end
let sink_master_margin_mv = least * 1000
echo "sink_master_margin_mv = $&sink_master_margin_mv"

* degeneration drop of one unit on each first summing node
let degeneration_mv = v(xdut.xbody.xcore.xk1p1.n1) * 1000
echo "degeneration_mv = $&degeneration_mv"
.endc

.include levels.inc

.end
