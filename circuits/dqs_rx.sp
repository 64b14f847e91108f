* dqs receiver
.subckt dqs_rx dqs dqsb en strobe vdd vss

* enable complement
Nenbn enb en vss vss nmos_rvt l=20n nfin=1 $ static, minimum size
Nenbp enb en vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size

* shared tail, switched by the enable
Ntail tail en vss vss nmos_rvt l=20n nfin=4 $ about 35 uA at tt, 10 ps amplifier edges

* amplifier a, outa follows dqs
Nina1 mira dqs tail vss nmos_rvt l=20n nfin=2 $ two fins keep each pin near 0.2 fF
Nina2 outa dqsb tail vss nmos_rvt l=20n nfin=2 $ matches its partner
Nmira1 mira mira vdd vdd pmos_rvt l=20n nfin=2 $ mirror, rising edge as fast as falling
Nmira2 outa mira vdd vdd pmos_rvt l=20n nfin=2 $ mirror, rising edge as fast as falling

* amplifier b, outb follows dqsb
Ninb1 mirb dqsb tail vss nmos_rvt l=20n nfin=2 $ two fins keep each pin near 0.2 fF
Ninb2 outb dqs tail vss nmos_rvt l=20n nfin=2 $ matches its partner
Nmirb1 mirb mirb vdd vdd pmos_rvt l=20n nfin=2 $ mirror, rising edge as fast as falling
Nmirb2 outb mirb vdd vdd pmos_rvt l=20n nfin=2 $ mirror, rising edge as fast as falling

* park both outputs high while disabled
* Pulling either output low instead would open a path from the mirrors through the input pair and the tail node.
Nparka outa en vdd vdd pmos_rvt l=20n nfin=1 $ off in use, minimum load on outa
Nparkb outb en vdd vdd pmos_rvt l=20n nfin=1 $ off in use, minimum load on outb

* restore to full swing
Nsqan na outa vss vss nmos_rvt l=20n nfin=2 $ small gate load on the amplifier output
Nsqap na outa vdd vdd pmos_rvt l=20n nfin=2 $ small gate load on the amplifier output
Nsqbn nb outb vss vss nmos_rvt l=20n nfin=2 $ small gate load on the amplifier output
Nsqbp nb outb vdd vdd pmos_rvt l=20n nfin=2 $ small gate load on the amplifier output

* cross-coupled pair averages the two edges
* Its pull-ups are cut while parked, because na and nb both sit low then.
Nxhead xvdd enb vdd vdd pmos_rvt l=20n nfin=2 $ shared by both pull-ups, off while parked
Nxan nb na vss vss nmos_rvt l=20n nfin=1 $ weaker than the restoring stage
Nxap nb na xvdd vdd pmos_rvt l=20n nfin=1 $ weaker than the restoring stage
Nxbn na nb vss vss nmos_rvt l=20n nfin=1 $ weaker than the restoring stage
Nxbp na nb xvdd vdd pmos_rvt l=20n nfin=1 $ weaker than the restoring stage

* strobe wire driver
Npren pre nb vss vss nmos_lvt l=20n nfin=6 $ taper of about four to the driver
Nprep pre nb vdd vdd pmos_lvt l=20n nfin=7 $ taper of about four to the driver
Ndrvn strobe pre vss vss nmos_slvt l=20n nfin=24 $ fast edges keep the hot and cold skew small
Ndrvp strobe pre vdd vdd pmos_slvt l=20n nfin=31 $ ratio to the NMOS trimmed for duty cycle at tt, ss and ff

* wire load of every driven net
Cw_enb enb vss '0.15f*wirescale*cscale'
Cw_tail tail vss '0.15f*wirescale*cscale'
Cw_mira mira vss '0.15f*wirescale*cscale'
Cw_outa outa vss '0.15f*wirescale*cscale'
Cw_mirb mirb vss '0.15f*wirescale*cscale'
Cw_outb outb vss '0.15f*wirescale*cscale'
Cw_xvdd xvdd vss '0.15f*wirescale*cscale'
Cw_na na vss '0.15f*wirescale*cscale'
Cw_nb nb vss '0.15f*wirescale*cscale'
Cw_pre pre vss '0.15f*wirescale*cscale'
Cw_strobe strobe vss '0.15f*wirescale*cscale'
.ends dqs_rx
