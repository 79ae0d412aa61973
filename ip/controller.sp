* Phase controller
.subckt controller VIN VDD EN REG DONE P1 P3 SH CHA CHB PEN RUN VSS

* shift EN to VDD
XLS VIN VDD EN env envb VSS level_shifter

* power-good detector
* pgx follows VDD until the NMOS sinks VDD/2 through 2 MOhm, which sets the trip near 0.5 V.
XRPG VDD pgx VSS rhigh w=0.5u l=735u b=0
XMPG pgx VDD VSS VSS sg13_lv_nmos w=0.15u l=20u ng=1

* power-on delay, counted from power-good
XMPOS por1 pgx VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
* delay resistor, on while EN is high
XMPOR por envb por1 VDD sg13_lv_pmos w=0.15u l=12u ng=1
XMPOD1 por pgx VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMPOD2 por envb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XCPOR por VSS cap_cmim w=20u l=20u
* restart the power-on delay on two opposite states
XMIL1 il1 s1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMIL2 por s3 il1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMIL3 il2 s2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMIL4 por s4 il2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMRSP rst por VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMRSN rst por VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* snap the release edge so the latches see one clean step
XMPFB por rst VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMRUP RUN rst VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMRUN RUN rst VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* charge and sharing state decode
XMCG1 cg1 s1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMCG2 chgb s3 cg1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMCG3 chgb s1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMCG4 chgb s3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMSR1 sr1 s2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMSR2 shrb s4 sr1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMSR3 shrb s2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMSR4 shrb s4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* blanking delay
XMBLR bnode chgb VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1
XMBLD bnode chgb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XCBL bnode VSS cap_cmim w=3u l=3u
XMBLP blankb bnode VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMBLN blankb bnode VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* hold-off delay
XMHOR hnode chgb VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1
XMHOD hnode chgb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XCHO hnode VSS cap_cmim w=5.5u l=5.5u
XMHOP holdb hnode VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMHON holdb hnode VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMHIP hold holdb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMHIN hold holdb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* charge time-out, ended early by DONE
XMTOR tnode chgb VDD VDD sg13_lv_pmos w=0.15u l=20u ng=1
XMTOD tnode chgb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XCTO tnode VSS cap_cmim w=6u l=6u
XMDIP doneb DONE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMDIN doneb DONE VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
* DONE counts only after blanking, and then holds the node high until the state is left
XMDS1 td1 doneb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMDS2 tnode blankb td1 VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMTOP endb tnode VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMTON endb tnode VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMEIP end endb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMEIN end endb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* sharing delay
XMSHR snode shrb VDD VDD sg13_lv_pmos w=0.15u l=2u ng=1
XMSHD snode shrb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XCSH snode VSS cap_cmim w=5.5u l=5.5u
XMSHP shb snode VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMSHN shb snode VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMSIP shok shb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMSIN shok shb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* state latches S1 to S4
* Keepers are weak so that every set and reset pull-down wins outright.
XMK1A s1 s1b VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMK1B s1 s1b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMK1C s1b s1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMK1D s1b s1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMK2A s2 s2b VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
* long so that the no-state pull-up below can flip it
XMK2B s2 s2b VSS VSS sg13_lv_nmos w=0.15u l=0.6u ng=1
XMK2C s2b s2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMK2D s2b s2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMK3A s3 s3b VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMK3B s3 s3b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMK3C s3b s3 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMK3D s3b s3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMK4A s4 s4b VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMK4B s4 s4b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMK4C s4b s4 VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMK4D s4b s4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* set S1 from S4 and S3 from S2 after sharing, never in reset
* holdb interlocks the charge timers, which must have reset before a charge state is entered.
XMSE1 s1b s4 sx VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMSE3 s3b s2 sx VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMSEA sx shok sy VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XMSEB sy RUN sz VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XMSEC sz holdb VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1

* set S2 from S1 and S4 from S3 on hold-off, charge end and REG
* shb interlocks the sharing timer in the same way.
XMSE2 s2b s1 trig VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XMSE4 s4b s3 trig VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XMTRA trig hold tr1 VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XMTRB tr1 end tr2 VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XMTRC tr2 REG tr3 VSS sg13_lv_nmos w=0.8u l=0.13u ng=1
XMTRD tr3 shb VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1

* reset into S2
XMRS2 s2b rst VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMRR1 s1 rst VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMRR3 s3 rst VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMRR4 s4 rst VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1

* clear each state from the next two
* A state cleared by either successor resolves two adjacent latches to the later one
* and clears two opposite latches together, which the no-state pull-up then sends to S2.
XMCL1A s1 s2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMCL1B s1 s3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMCL2A s2 s3 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMCL2B s2 s4 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMCL3A s3 s4 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMCL3B s3 s1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMCL4A s4 s1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMCL4B s4 s2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1

* set S2 when no latch is set
XMNO1 no1 s1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMNO2 no2 s3 no1 VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMNO3 s2 s4 no2 VDD sg13_lv_pmos w=1u l=0.13u ng=1

* P1 while S1 alone
XMP1A p1a s1b VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMP1B p1b s2 p1a VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMP1C p1c s3 p1b VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMP1D P1 s4 p1c VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMP1E P1 s1b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMP1F P1 s2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMP1G P1 s3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMP1H P1 s4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* P3 while S3 alone
XMP3A p3a s3b VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMP3B p3b s4 p3a VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMP3C p3c s1 p3b VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMP3D P3 s2 p3c VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMP3E P3 s3b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMP3F P3 s4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMP3G P3 s1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMP3H P3 s2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* SH in S2 or S4 once S1 and S3 have cleared, so SH is high in reset
XMSHA sha shrb VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMSHB shc s1 sha VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMSHC SH s3 shc VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMSHE SH shrb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMSHF SH s1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMSHG SH s3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* charge switches until the charge has ended
XMCAA caa s1b VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMCAB cab end caa VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMCAC CHA s4 cab VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMCAD CHA s1b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMCAE CHA end VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMCAF CHA s4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMCBA cba s3b VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMCBB cbb end cba VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMCBC CHB s2 cbb VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMCBD CHB s3b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMCBE CHB end VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMCBF CHB s2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* phase comparator enable
XMPEA pea chgb VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMPEB PEN end pea VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMPEC PEN chgb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMPED PEN end VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* estimated wire loads
CW1 s1 VSS 3f
CW2 s2 VSS 3f
CW3 s3 VSS 3f
CW4 s4 VSS 3f
CW5 end VSS 3f
CW6 rst VSS 3f
CW7 chgb VSS 2f
CW8 shrb VSS 2f
.ends controller
