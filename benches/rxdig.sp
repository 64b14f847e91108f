receive word path: div8 and two demux8
.include header.spice
.include cells.spice
.include kitcells.spice

.param period=166.67p

* supplies
Vdd vdd 0 'vdd'
Vss vss 0 0

* strobe and its complement from the delay line, through kit inverters
Vck ck_src 0 pulse(0 'vdd' 20p 10p 10p '0.5*period-10p' 'period')
Vckb ckb_src 0 pulse('vdd' 0 20p 10p 10p '0.5*period-10p' 'period')
Xck1 vss vdd ck_src ck_mid INVx1_ASAP7_75t_R
Xck2 vss vdd ck_mid out INVx2_ASAP7_75t_R
Xckb1 vss vdd ckb_src ckb_mid INVx1_ASAP7_75t_R
Xckb2 vss vdd ckb_mid outb INVx2_ASAP7_75t_R

* slicer outputs, PRBS7 from the all-ones seed: bit 2n on the even slicer after rising edge n,
* bit 2n+1 on the odd slicer after the falling edge that follows
Veven even_src 0 pwl(
+ 0 'vdd*1' 726.7p 'vdd*1' 741.7p 'vdd*0' 1726.7p 'vdd*0' 1741.7p 'vdd*1' 1893.4p 'vdd*1'
+ 1908.4p 'vdd*0' 2726.7p 'vdd*0' 2741.7p 'vdd*1' 3060.1p 'vdd*1' 3075.1p 'vdd*0'
+ 3726.7p 'vdd*0' 3741.7p 'vdd*1' 3893.4p 'vdd*1' 3908.4p 'vdd*0' 4060.1p 'vdd*0'
+ 4075.1p 'vdd*1' 4226.8p 'vdd*1' 4241.8p 'vdd*0' 4726.8p 'vdd*0' 4741.8p 'vdd*1'
+ 5393.4p 'vdd*1' 5408.4p 'vdd*0' 5726.8p 'vdd*0' 5741.8p 'vdd*1' 5893.5p 'vdd*1'
+ 5908.5p 'vdd*0' 6393.5p 'vdd*0' 6408.5p 'vdd*1' 6560.1p 'vdd*1' 6575.1p 'vdd*0'
+ 6726.8p 'vdd*0' 6741.8p 'vdd*1' 7060.1p 'vdd*1' 7075.1p 'vdd*0' 7393.5p 'vdd*0'
+ 7408.5p 'vdd*1' 7893.5p 'vdd*1' 7908.5p 'vdd*0')
Vodd odd_src 0 pwl(
+ 0 'vdd*1' 643.3p 'vdd*1' 658.3p 'vdd*0' 1143.4p 'vdd*0' 1158.4p 'vdd*1' 1310.0p 'vdd*1'
+ 1325.0p 'vdd*0' 1643.4p 'vdd*0' 1658.4p 'vdd*1' 1810.0p 'vdd*1' 1825.0p 'vdd*0'
+ 2143.4p 'vdd*0' 2158.4p 'vdd*1' 2476.7p 'vdd*1' 2491.7p 'vdd*0' 2643.4p 'vdd*0'
+ 2658.4p 'vdd*1' 2976.7p 'vdd*1' 2991.7p 'vdd*0' 3143.4p 'vdd*0' 3158.4p 'vdd*1'
+ 3310.1p 'vdd*1' 3325.1p 'vdd*0' 3476.7p 'vdd*0' 3491.7p 'vdd*1' 3810.1p 'vdd*1'
+ 3825.1p 'vdd*0' 3976.7p 'vdd*0' 3991.7p 'vdd*1' 4643.4p 'vdd*1' 4658.4p 'vdd*0'
+ 4810.1p 'vdd*0' 4825.1p 'vdd*1' 5143.4p 'vdd*1' 5158.4p 'vdd*0' 5643.4p 'vdd*0'
+ 5658.4p 'vdd*1' 5976.8p 'vdd*1' 5991.8p 'vdd*0' 6143.5p 'vdd*0' 6158.5p 'vdd*1'
+ 6310.1p 'vdd*1' 6325.1p 'vdd*0' 6643.5p 'vdd*0' 6658.5p 'vdd*1' 6810.1p 'vdd*1'
+ 6825.1p 'vdd*0' 6976.8p 'vdd*0' 6991.8p 'vdd*1' 7476.8p 'vdd*1' 7491.8p 'vdd*0'
+ 7643.5p 'vdd*0' 7658.5p 'vdd*1')
* Pairs of kit inverters drive the slicer outputs and the enable, because BUFx2 stalls the solver here.
Xeven_a vss vdd even_src even_mid INVx1_ASAP7_75t_R
Xeven_b vss vdd even_mid d_even INVx2_ASAP7_75t_R
Xodd_a vss vdd odd_src odd_mid INVx1_ASAP7_75t_R
Xodd_b vss vdd odd_mid d_odd INVx2_ASAP7_75t_R

* enable, asynchronous to the strobe
Ven en_src 0 pwl(0 0 0.41n 0 0.43n 'vdd')
Xen_a vss vdd en_src en_mid INVx1_ASAP7_75t_R
Xen_b vss vdd en_mid en INVx2_ASAP7_75t_R

* blocks under test
Xdiv out en ck8 ck8e vdd vss div8
Xeven d_even out outb ck8e e0 e1 e2 e3 e4 e5 e6 e7 vdd vss demux8
Xodd d_odd outb outb ck8e o0 o1 o2 o3 o4 o5 o6 o7 vdd vss demux8

* next stage: FIFO clock and data inputs
Xfifo_ck vss vdd ck8 fifo_ckb INVx1_ASAP7_75t_R
Ce0 e0 vss '0.5f*cscale'
Ce1 e1 vss '0.5f*cscale'
Ce2 e2 vss '0.5f*cscale'
Ce3 e3 vss '0.5f*cscale'
Ce4 e4 vss '0.5f*cscale'
Ce5 e5 vss '0.5f*cscale'
Ce6 e6 vss '0.5f*cscale'
Ce7 e7 vss '0.5f*cscale'
Co0 o0 vss '0.5f*cscale'
Co1 o1 vss '0.5f*cscale'
Co2 o2 vss '0.5f*cscale'
Co3 o3 vss '0.5f*cscale'
Co4 o4 vss '0.5f*cscale'
Co5 o5 vss '0.5f*cscale'
Co6 o6 vss '0.5f*cscale'
Co7 o7 vss '0.5f*cscale'

.control
tran 1p 8n
compose sent values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1
let half = v(vdd)[0]/2
let words = 5
let got = vector(16*words)
let unstable = 0

* sample both words at each ck8 rising edge after the first, and 300 ps either side
* Comparisons are written as gt and eq, because a bare > in a let line redirects its output to a file.
let m = 0
while m lt words
  let rise_no = m + 2
  let capture = -1
  meas tran capture when v(ck8)=$&half rise=$&rise_no
  if capture le 0
    echo "Error: ck8 rising edge $&rise_no missing"
    break
  end
  let early = capture - 300e-12
  let late = capture + 300e-12
  let i = 0
  while i lt 8
    set bit = "$&i"
    let even_now = -1
    let even_early = -1
    let even_late = -1
    let odd_now = -1
    let odd_early = -1
    let odd_late = -1
    meas tran even_now find v(e$bit) at=$&capture
    meas tran even_early find v(e$bit) at=$&early
    meas tran even_late find v(e$bit) at=$&late
    meas tran odd_now find v(o$bit) at=$&capture
    meas tran odd_early find v(o$bit) at=$&early
    meas tran odd_late find v(o$bit) at=$&late
    if (even_now lt -0.5) or (even_early lt -0.5) or (even_late lt -0.5) or (odd_now lt -0.5) or (odd_early lt -0.5) or (odd_late lt -0.5)
      echo "Error: word $&m bit $&i could not be sampled"
    end
    let got[16*m+2*i] = even_now gt half
    let got[16*m+2*i+1] = odd_now gt half
    if ((even_early gt half) ne (even_now gt half)) or ((even_late gt half) ne (even_now gt half))
      let unstable = unstable + 1
    end
    if ((odd_early gt half) ne (odd_now gt half)) or ((odd_late gt half) ne (odd_now gt half))
      let unstable = unstable + 1
    end
    let i = i + 1
  end
  let m = m + 1
end

* align the first word with the sent stream
let first = -1
let s = 0
while s le length(sent) - 16*words
  let wrong = 0
  let j = 0
  while j lt 16
    if got[j] ne sent[s+j]
      let wrong = wrong + 1
    end
    let j = j + 1
  end
  if wrong eq 0
    let first = s
    break
  end
  let s = s + 1
end

* count the later words that differ at that alignment
let errors = words - 1
if first ge 0
  let errors = 0
  let m = 1
  while m lt words
    let wrong = 0
    let j = 0
    while j lt 16
      if got[16*m+j] ne sent[first+16*m+j]
        let wrong = wrong + 1
      end
      let j = j + 1
    end
    if wrong gt 0
      let errors = errors + 1
    end
    let m = m + 1
  end
end
let checked = words - 1
echo "fig rxdig_word_errors = $&errors"
echo "fig rxdig_words_checked = $&checked"
echo "fig rxdig_unstable_bits = $&unstable"
echo "fig rxdig_first_bit = $&first"
.endc
.end
