* pudrx B1dB sweep: gain drop at several blocker levels in one deck
* The conversion gain as the blocker bench measures it (tone at f_lo, -40 dBm, runs at 0
* and 180 deg, outputs averaged over 100 LO cycles after 0.25 us), once without the blocker
* and then with it at b1_n levels from b1_lo in steps of b1_step dBm: 2 + 2 b1_n transients
* where the blocker bench takes 4 a level. Prints each level's drop, and b1db_dbm, linear
* between the two levels that bracket 1 dB of drop; a sweep that does not bracket it
* prints no b1db_dbm.
.include dut.inc
.include stimulus.inc
.include trim_search.inc
.param b1_lo = -3 b1_step = 2 b1_n = 3
* carriers of the sweep's parameters for the control block
vb1lo B1LO 0 {b1_lo}
vb1st B1ST 0 {b1_step}
vb1n B1N 0 {b1_n}
.options klu
.control
set num_threads=1
alterparam t_settle = 0.25u
reset
let b_f = @vflo[dc]
let b_v = @vvsrf[dc]
let b_a = @vtset[dc]
let b_b = b_a + 100 / b_f
let b_m = 1 / (20 * b_f)
let b_lo = @vb1lo[dc]
let b_st = @vb1st[dc]
let b_n = @vb1n[dc]
set b_vs = "$&b_v"
set b_t1 = "$&b_a"
set b_t2 = "$&b_b"
set b_tm = "$&b_m"
set b_lo = "$&b_lo"
set b_st = "$&b_st"
set b_n = "$&b_n"
save v(bbi_p) v(bbi_n) v(bbq_p) v(bbq_n)

* ---------------------------------------------------------------- levels
* level 0: no blocker; levels 1 .. b1_n: the blocker at b1_lo + (k - 1) b1_step
set b_found = 0
set b_prev = 0
foreach b_k 0 1 2 3 4 5 6
  if $b_k le $b_n
    if $b_k eq 0
      alterparam blk_on = 0
    else
      let b_lev = $b_lo + ($b_k - 1) * $b_st
      set b_levs = "$&b_lev"
      alterparam blk_on = 1
      alterparam blk_dbm = $b_levs
    end
    foreach b_ph 0 180
      alterparam rf_ph = $b_ph
      reset
      tran 10p $b_t2 0 $b_tm
      rusage traniter tranpoints
      meas tran b_ip avg v(bbi_p) from=$b_t1 to=$b_t2
      meas tran b_in avg v(bbi_n) from=$b_t1 to=$b_t2
      meas tran b_qp avg v(bbq_p) from=$b_t1 to=$b_t2
      meas tran b_qn avg v(bbq_n) from=$b_t1 to=$b_t2
      let b_di = b_ip - b_in
      let b_dq = b_qp - b_qn
      set b_di_{$b_ph} = "$&b_di"
      set b_dq_{$b_ph} = "$&b_dq"
    end
    let b_i = ($b_di_0 - $b_di_180) / 2
    let b_q = ($b_dq_0 - $b_dq_180) / 2
    let b_cg = 20 * log10(2 * sqrt(b_i^2 + b_q^2) / $b_vs)
    if $b_k eq 0
      set b_cg0 = "$&b_cg"
      echo "cg_db = $b_cg0"
    else
      let b_drop = $b_cg0 - b_cg
      echo "blk_dbm_$b_k = $b_levs"
      echo "gain_drop_db_$b_k = $&b_drop"
      if $b_found eq 0
        if b_drop ge 1
          if $b_k gt 1
            let b1db_dbm = $b_levs - $b_st + (1 - $b_prev) / (b_drop - $b_prev) * $b_st
            echo "b1db_dbm = $&b1db_dbm"
          end
          set b_found = 1
        end
      end
      set b_prev = "$&b_drop"
    end
  end
end
.endc
.end
