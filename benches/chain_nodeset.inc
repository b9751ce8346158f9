* ------------------------------------------------------------------------------
* chain_nodeset.inc        nodesets for the chain's operating point at rest
* ------------------------------------------------------------------------------
* The deck includes chain_signal.inc before this file and benches/chain_rest.inc
* in its .control section.
*
* Newton, gmin and source stepping all fail on the chain from their own start,
* and a pseudo-transient with the normal-mode tails needs 100 ms in 1 us steps,
* three minutes at tt. With the tails at the reset current the loops settle
* within a millisecond of pseudo-transient. chain_rest.inc then sets every
* nodeset below to that point and drops the tails to the normal current, and
* Newton converges from there at once. Newton still failed with only the servo
* and stage outputs set, and with the window's inner nodes left out.

* ---- tails at the reset current for the first operating point ------------------
IRESET vdd   ndiv    {reset_boost}
.param reset_boost = 996.094n

* ---- nodesets, set by chain_rest.inc -------------------------------------------
.param ns0=0  ns1=0  ns2=0  ns3=0  ns4=0  ns5=0  ns6=0  ns7=0
+      ns8=0  ns9=0  ns10=0 ns11=0 ns12=0 ns13=0 ns14=0 ns15=0
+      ns16=0 ns17=0 ns18=0 ns19=0 ns20=0 ns21=0 ns22=0 ns23=0
+      ns24=0 ns25=0 ns26=0 ns27=0 ns28=0 ns29=0 ns30=0 ns31=0
+      ns32=0 ns33=0 ns34=0 ns35=0 ns36=0 ns37=0 ns38=0 ns39=0
+      ns40=0 ns41=0 ns42=0 ns43=0 ns44=0 ns45=0 ns46=0 ns47=0
+      ns48=0 ns49=0 ns50=0 ns51=0 ns52=0 ns53=0 ns54=0 ns55=0
+      ns56=0 ns57=0 ns58=0 ns59=0 ns60=0 ns61=0 ns62=0 ns63=0
+      ns64=0 ns65=0 ns66=0

* ---- biases --------------------------------------------------------------------
.nodeset v(vcm)={ns0}     v(vbp)={ns1}     v(vcasn)={ns2}
+        v(vcasp)={ns3}   v(vtail)={ns4}   v(vbn)={ns5}
+        v(vtail2)={ns6}  v(vcasn2)={ns7}  v(iref)={ns8}
+        v(iout)={ns9}    v(iout2)={ns10}

* ---- servo tails ---------------------------------------------------------------
.nodeset v(ndiv)={ns11}    v(itail1)={ns12}  v(itail2)={ns13}
+        v(itail3)={ns14}  v(itail4)={ns15}  v(idiv3)={ns16}
+        v(idiv4)={ns17}

* ---- stage 1 and its servos ----------------------------------------------------
.nodeset v(o1p)={ns18}           v(o1n)={ns19}           v(ctl1p)={ns20}
+        v(ctl1n)={ns21}         v(xcore.xsp.x)={ns22}   v(xcore.xsp.y)={ns23}
+        v(xcore.xsp.z)={ns24}   v(xcore.xsp.da)={ns25}  v(xcore.xsp.db)={ns26}
+        v(xcore.xsn.x)={ns27}   v(xcore.xsn.y)={ns28}   v(xcore.xsn.z)={ns29}
+        v(xcore.xsn.da)={ns30}  v(xcore.xsn.db)={ns31}

* ---- stage 2 and its servos ----------------------------------------------------
.nodeset v(outp)={ns32}           v(outn)={ns33}           v(ctl2p)={ns34}
+        v(ctl2n)={ns35}          v(xcore2.xsp.x)={ns36}   v(xcore2.xsp.y)={ns37}
+        v(xcore2.xsp.z)={ns38}   v(xcore2.xsp.da)={ns39}  v(xcore2.xsp.db)={ns40}
+        v(xcore2.xsn.x)={ns41}   v(xcore2.xsn.y)={ns42}   v(xcore2.xsn.z)={ns43}
+        v(xcore2.xsn.da)={ns44}  v(xcore2.xsn.db)={ns45}

* ---- window --------------------------------------------------------------------
.nodeset v(xwin.sp)={ns46}    v(xwin.dap)={ns47}   v(xwin.op)={ns48}
+        v(xwin.hp)={ns49}    v(xwin.sn)={ns50}    v(xwin.dan)={ns51}
+        v(xwin.on)={ns52}    v(xwin.hn)={ns53}    v(xwin.sh)={ns54}
+        v(xwin.dah)={ns55}   v(xwin.oh)={ns56}    v(xwin.hh)={ns57}
+        v(xwin.sl)={ns58}    v(xwin.dal)={ns59}   v(xwin.ol)={ns60}
+        v(xwin.hl)={ns61}    v(xwin.clr)={ns62}   v(xwin.hold)={ns63}
+        v(xwin.pass)={ns64}  v(xwin.dma)={ns65}   v(xwin.dmb)={ns66}
