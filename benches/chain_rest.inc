* ------------------------------------------------------------------------------
* chain_rest.inc           the chain's operating point at rest, in .control
* ------------------------------------------------------------------------------
* The nodes in the order of the parameters ns0 onward of chain_nodeset.inc.
set rest_nodes = ( vcm vbp vcasn vcasp vtail vbn vtail2 vcasn2 iref iout iout2 )
set rest_nodes = ( $rest_nodes ndiv itail1 itail2 itail3 itail4 idiv3 idiv4 )
set rest_nodes = ( $rest_nodes o1p o1n ctl1p ctl1n )
set rest_nodes = ( $rest_nodes xcore.xsp.x xcore.xsp.y xcore.xsp.z xcore.xsp.da xcore.xsp.db )
set rest_nodes = ( $rest_nodes xcore.xsn.x xcore.xsn.y xcore.xsn.z xcore.xsn.da xcore.xsn.db )
set rest_nodes = ( $rest_nodes outp outn ctl2p ctl2n )
set rest_nodes = ( $rest_nodes xcore2.xsp.x xcore2.xsp.y xcore2.xsp.z xcore2.xsp.da xcore2.xsp.db )
set rest_nodes = ( $rest_nodes xcore2.xsn.x xcore2.xsn.y xcore2.xsn.z xcore2.xsn.da xcore2.xsn.db )
set rest_nodes = ( $rest_nodes xwin.sp xwin.dap xwin.op xwin.hp xwin.sn xwin.dan xwin.on xwin.hn )
set rest_nodes = ( $rest_nodes xwin.sh xwin.dah xwin.oh xwin.hh xwin.sl xwin.dal xwin.ol xwin.hl )
set rest_nodes = ( $rest_nodes xwin.clr xwin.hold xwin.pass xwin.dma xwin.dmb )

* ---- tails at the reset current, pseudo-transient ------------------------------
* Steps of 0.2 us, since with 1 us this pseudo-transient stopped with a time
* step too small at tt.
option method=gear rshunt=1e13
optran 0 0 0 0.2u 1m 0
op

* ---- normal tails, Newton from the nodesets ------------------------------------
* reset reads the netlist again with the new parameters and keeps the
* mismatch draw, but drops every option and optran setting. optran with no
* time after Newton makes a Newton that fails stop the run, where a
* pseudo-transient would leave an unsettled point.
let rest_index = 0
foreach node $rest_nodes
  let rest_value = v($node)
  alterparam ns$&rest_index = $&rest_value
  let rest_index = rest_index + 1
end
alterparam reset_boost = 0
reset
option method=gear rshunt=1e13
optran 1 0 0 0 0 0
