* ------------------------------------------------------------------------------------------
* fm_weights.inc: enabled operating point and tail-line weights
* ------------------------------------------------------------------------------------------
* Control lines, included inside .control after fm_slopes.inc

* =========================== small signal at the enabled operating point ==================
* The macro is enabled, as in the slope runs, because the tails carry current only then and the
* tank common mode, which terminates the gates' coupling capacitors, is then held by the cores.
* The bypass timer has run out at DC, so the tail gates sit behind their filters.
let value = $vc_row
alter vtune dc = value
let value = $iref_row
alter iref0 dc = value
let value = $vdd_row
alter ven dc = value
save all

* Tail weights: pull of each filtered tail gate line on the tails' common node, per volt of it
tf v(fm_tails) ifix
set tails_per_ifix = "$&transfer_function"
tf v(xdut.xcore.pbcf) ifix
set pbcf_per_ifix = "$&transfer_function"
tf v(fm_tails) ifb
set tails_per_ifb = "$&transfer_function"
tf v(xdut.xcore.pgf) ifb
set pgf_per_ifb = "$&transfer_function"
let value = $tails_per_ifix / $pbcf_per_ifix
alter vwfix dc = value
echo "weight_fixed = $&value" > fm_weights.txt
let value = $tails_per_ifb / $pgf_per_ifb
alter vwfb dc = value
echo "weight_feedback = $&value" >> fm_weights.txt
op
let fs_dc = v(xdut.xcore.fs)
echo "fs_dc = $&fs_dc" >> fm_weights.txt
