* Phase controller
.subckt controller VIN VDD EN REG DONE P1 P3 SH CHA CHB PEN RUN VSS

* shift EN to VDD
XLS VIN VDD EN env envb VSS level_shifter

* power-good detector
* The detector NMOS sees 0.6 VDD, so VDD must reach about 1.7 of its threshold before pgx
* falls. The trip then follows the threshold, as the slowest logic below does. Once pgx is low,
* XMPGH shorts one upper unit, which lowers the trip for hysteresis.
XRPU1 VDD pgu VSS rhigh w=0.5u l=160u b=0 $ four units of about 0.45 MOhm above
XRPU2 pgu pgh VSS rhigh w=0.5u l=160u b=0
XRPU3 pgh pgi VSS rhigh w=0.5u l=160u b=0
XRPU4 pgi pgd VSS rhigh w=0.5u l=160u b=0
XRPL1 pgd pgl VSS rhigh w=0.5u l=160u b=0 $ six units below, so pgd is 0.6 VDD
XRPL2 pgl pgm VSS rhigh w=0.5u l=160u b=0
XRPL3 pgm pgn VSS rhigh w=0.5u l=160u b=0
XRPL4 pgn pgo VSS rhigh w=0.5u l=160u b=0
XRPL5 pgo pgp VSS rhigh w=0.5u l=160u b=0
XRPL6 pgp VSS VSS rhigh w=0.5u l=160u b=0
XMPGH pgu pgx VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 $ shorts XRPU1 while good
XRPG VDD pgx VSS rhigh w=0.5u l=735u b=0 $ about 2 MOhm load
XMPG1 pgx pgd pgs VSS sg13_lv_nmos w=0.3u l=5u ng=1 $ long pair, so the trip sits near threshold
XMPG2 pgs pgd VSS VSS sg13_lv_nmos w=0.3u l=5u ng=1

* low-supply detector
* A second pair on the 0.44 VDD tap of the power-good string trips near 0.95 V at ss,
* 0.86 V at tt and 0.79 V at ff. Below it the pump runs from the start-up level, where the
* RC delays below take three to five times their length at 1.16 V and the charge switches
* cannot finish a charge, so the pump would deliver less than a 200 uW load draws. fastb
* then turns on shorter paths beside the hold-off, time-out and sharing resistors.
XRLW VDD lowx VSS rhigh w=0.5u l=735u b=0 $ about 2 MOhm, as XRPG
XMLW1 lowx pgm lws VSS sg13_lv_nmos w=0.35u l=5u ng=1
XMLW2 lws pgm VSS VSS sg13_lv_nmos w=0.35u l=5u ng=1
XMLIP fastb lowx VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMLIN fastb lowx VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* power-on delay, counted from power-good
XMPOS por1 pgx VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
* delay resistor, on while EN is high
XMPOR1 por2 envb por1 VDD sg13_lv_pmos w=0.15u l=6u ng=1
XMPOR2 por envb por2 VDD sg13_lv_pmos w=0.15u l=6u ng=1
XMPOD1 por pgx VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XCPOR por VSS cap_cmim w=20u l=20u

* bleed the power-on node while EN is low
* EN low no longer clears por, so a short drop with VDD above the power-good trip
* restarts the pump without the delay. The keeper is off while EN is low, and this
* bleed of a few nA takes por to ground in the operating point, so the first EN rise
* from a charged VDD still waits out the whole delay. Over a 1 us drop it takes less
* than 20 mV from por.
XMPOL1 por envb pol VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMPOL2 pol pgp VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1 $ gate at 0.1 VDD, about 1 nA at tt and 15 nA at ff_hot

* restart the power-on delay on an illegal state
XMIL1 il1 s1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMIL2 por s3 il1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMIL3 il2 s2 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMIL4 por s4 il2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMNO1 no1 s1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMNO2 no2 s2 no1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMNO3 no3 s3 no2 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMNO4 none s4 no3 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMNO5 none s1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMNO6 none s2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMNO7 none s3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMNO8 none s4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMIL5 por none VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* brown-out: restart when VDD falls well below VIN while the pump runs
* A doubler whose output has fallen below its input has lost its drive: the phase
* comparator's VTH is then above its supply and the switches are starved, while VDD rests
* on the start-up device's body diode above the power-good trip. XMBF is 16 times wider
* than XMBR for half its length, so fair stays high down to VDD 0.09 to 0.16 V below VIN;
* below that, brown discharges the power-on delay while RUN is high. The reset turns the
* start-up switch on, and the pump restarts from VDD near VIN after the power-on delay.
XMBR bref bref VIN VIN sg13_lv_pmos w=1u l=1u ng=1 $ reference diode from VIN, as in the start-up block
XMBF fair bref VDD VDD sg13_lv_pmos w=16u l=0.5u ng=1 $ 32 times the W/L of XMBR
XMBS1 bref EN brs VSS sg13_lv_nmos w=0.15u l=10u ng=1 $ about 0.1 uA, two 10 um in series
XMBS2 brs EN VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1
XMBS3 fair EN bfs VSS sg13_lv_nmos w=0.15u l=10u ng=1 $ matches XMBS1
XMBS4 bfs EN VSS VSS sg13_lv_nmos w=0.15u l=10u ng=1
XMBIP brown fair VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMBIN brown fair VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMBO1 por brown bo1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ overcomes XMPFB at 0.5 V
XMBO2 bo1 RUN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* reset and run
* rst = not(por and EN), so EN low resets the latches and stops the pump at once
XMRSP rst por VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMRSE rst env VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMRSN rst por rsn VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMRSM rsn env VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
* snap the release edge so the latches see one clean step
* The keeper follows rst, so it lets go of por while EN is low and the bleed decides.
XMPFB por rst VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1
XMRUP RUN rst VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMRUN RUN rst VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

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
XMBLR bnode chgb VDD VDD sg13_lv_pmos w=0.15u l=0.4u ng=1 $ short, against the smallest valid MIM
XMBLD bnode chgb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XCBL bnode VSS cap_cmim w=7u l=7u $ smallest valid MIM
XMBLP blankb bnode VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMBLN blankb bnode VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* hold-off delay
XMHOR hnode chgb VDD VDD sg13_lv_pmos w=0.15u l=6u ng=1 $ about 30 ns with the 7 um MIM
XMHOD hnode chgb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMHOS hfast fastb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 $ low supply only
XMHOF hnode chgb hfast VDD sg13_lv_pmos w=0.15u l=1.2u ng=1 $ about 45 ns at 0.8 V, ss and 50 C
XCHO hnode VSS cap_cmim w=7u l=7u
XMHOP holdb hnode VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMHON holdb hnode VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMHIP hold holdb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMHIN hold holdb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* charge time-out, ended early by DONE
XMTOR1 tmid chgb VDD VDD sg13_lv_pmos w=0.15u l=7.5u ng=1 $ two in series, as 15 um is out of range
XMTOR2 tnode chgb tmid VDD sg13_lv_pmos w=0.15u l=7.5u ng=1
XMTOD tnode chgb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMTOS tfast fastb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 $ low supply only
XMTOF tnode chgb tfast VDD sg13_lv_pmos w=0.15u l=2u ng=1 $ about 70 ns at 0.8 V, ss and 50 C
XCTO tnode VSS cap_cmim w=7u l=7u
XMDIP doneb DONE VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMDIN doneb DONE VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
* DONE counts only after blanking, and then holds the node high until the state is left
* The pair is wide because it charges the time-out MIM, and the charge switch opens
* only once tnode has turned endb over.
XMDS1 td1 doneb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMDS2 tnode blankb td1 VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMTOP endb tnode VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMTON endb tnode VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMEIP end endb VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMEIN end endb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* sharing delay
XMSHR snode shrb VDD VDD sg13_lv_pmos w=0.15u l=1.2u ng=1 $ about 10 ns with the 7 um MIM
XMSHD snode shrb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMSHS sfast fastb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 $ low supply only
XMSHF snode shrb sfast VDD sg13_lv_pmos w=0.15u l=0.4u ng=1 $ three times XMSHR's W/L, so about a quarter of its 55 ns at 0.8 V
XCSH snode VSS cap_cmim w=7u l=7u
XMSHP shb snode VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMSHN shb snode VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* go into a charge state
* goa = not (shb or rst or hold). hold interlocks the charge timers, which must have
* reset before a charge state is entered. shb is last to fall, so it sits next to goa.
XMGA1 ga1 rst VDD VDD sg13_lv_pmos w=0.9u l=0.13u ng=1 $ three in series, each three times an inverter's
XMGA2 ga2 hold ga1 VDD sg13_lv_pmos w=0.9u l=0.13u ng=1
XMGA3 goa shb ga2 VDD sg13_lv_pmos w=0.9u l=0.13u ng=1
XMGA4 goa shb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMGA5 goa rst VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMGA6 goa hold VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* go into a sharing state
* gob = hold and end and REG and shb. shb interlocks the sharing timer in the same way.
XMGB1 gobb hold VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMGB2 gobb end VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMGB3 gobb REG VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMGB4 gobb shb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMGB5 gobb hold gb1 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMGB6 gb1 end gb2 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMGB7 gb2 REG gb3 VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMGB8 gb3 shb VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1
XMGB9 gob gobb VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XMGB10 gob gobb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* state latches S1 to S4
* Each latch is static: set by its predecessor and go, cleared by its successor, so no
* device ever fights another. sNb = not(sN or predecessor and go), sN = nor(sNb, successor, rst).
* S1 from S4 on goa
XM1B1 u1 s1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XM1B2 s1b s4 u1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XM1B3 s1b goa u1 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XM1B4 s1b s1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM1B5 s1b s4 n1 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM1B6 n1 goa VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM1Q1 v1a s1b VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XM1Q2 v1b s2 v1a VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XM1Q3 s1 rst v1b VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XM1Q4 s1 s1b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XM1Q5 s1 s2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XM1Q6 s1 rst VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* S2 from S1 on gob, and in reset
XM2B1 u2a s2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XM2B2 u2b rst u2a VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XM2B3 s2b s1 u2b VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XM2B4 s2b gob u2b VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XM2B5 s2b s2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM2B6 s2b s1 n2 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM2B7 n2 gob VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM2B8 s2b rst VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM2Q1 v2a s2b VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XM2Q2 s2 s3 v2a VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XM2Q3 s2 s2b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XM2Q4 s2 s3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* S3 from S2 on goa
XM3B1 u3 s3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XM3B2 s3b s2 u3 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XM3B3 s3b goa u3 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XM3B4 s3b s3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM3B5 s3b s2 n3 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM3B6 n3 goa VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM3Q1 v3a s3b VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XM3Q2 v3b s4 v3a VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XM3Q3 s3 rst v3b VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XM3Q4 s3 s3b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XM3Q5 s3 s4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XM3Q6 s3 rst VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* S4 from S3 on gob
XM4B1 u4 s4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XM4B2 s4b s3 u4 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XM4B3 s4b gob u4 VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XM4B4 s4b s4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM4B5 s4b s3 n4 VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM4B6 n4 gob VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XM4Q1 v4a s4b VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XM4Q2 v4b s1 v4a VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XM4Q3 s4 rst v4b VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XM4Q4 s4 s4b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XM4Q5 s4 s1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XM4Q6 s4 rst VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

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
XMCAE CHA end VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1
XMCAF CHA s4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMCBA cba s3b VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMCBB cbb end cba VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMCBC CHB s2 cbb VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMCBD CHB s3b VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMCBE CHB end VSS VSS sg13_lv_nmos w=0.45u l=0.13u ng=1
XMCBF CHB s2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* phase comparator enable
XMPEA pea chgb VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMPEB PEN end pea VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
XMPEC PEN chgb VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
XMPED PEN end VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1

* estimated wire loads
* Floorplan of about 40 um by 30 um: a local net runs about 10 um of Metal1 and Metal2
* (1.5 fF), a latch or timer output that crosses the block about 25 um (3 fF).
CW_env env VSS 3f
CW_envb envb VSS 3f
CW_pgx pgx VSS 1.5f
CW_pgd pgd VSS 1.5f
CW_pgp pgp VSS 1.5f
CW_por por VSS 3f
CW_rst rst VSS 3f
CW_pol pol VSS 0.5f
CW_rsn rsn VSS 0.5f
CW_none none VSS 1.5f
CW_s1 s1 VSS 3f
CW_s2 s2 VSS 3f
CW_s3 s3 VSS 3f
CW_s4 s4 VSS 3f
CW_s1b s1b VSS 3f
CW_s2b s2b VSS 3f
CW_s3b s3b VSS 3f
CW_s4b s4b VSS 3f
CW_goa goa VSS 3f
CW_gob gob VSS 3f
CW_gobb gobb VSS 1.5f
CW_chgb chgb VSS 3f
CW_shrb shrb VSS 3f
CW_bnode bnode VSS 1.5f
CW_blankb blankb VSS 1.5f
CW_hnode hnode VSS 1.5f
CW_holdb holdb VSS 3f
CW_hold hold VSS 1.5f
CW_tnode tnode VSS 1.5f
CW_doneb doneb VSS 1.5f
CW_endb endb VSS 1.5f
CW_end end VSS 3f
CW_snode snode VSS 1.5f
CW_shb shb VSS 3f
CW_n1 n1 VSS 0.5f
CW_n2 n2 VSS 0.5f
CW_n3 n3 VSS 0.5f
CW_n4 n4 VSS 0.5f
CW_ga1 ga1 VSS 0.5f
CW_ga2 ga2 VSS 0.5f
CW_gb1 gb1 VSS 0.5f
CW_gb2 gb2 VSS 0.5f
CW_gb3 gb3 VSS 0.5f
CW_il1 il1 VSS 0.5f
CW_il2 il2 VSS 0.5f
CW_td1 td1 VSS 0.5f
CW_bref bref VSS 1.5f
CW_fair fair VSS 1.5f
CW_brown brown VSS 1.5f
CW_brs brs VSS 0.5f
CW_bfs bfs VSS 0.5f
CW_bo1 bo1 VSS 0.5f
CW_lowx lowx VSS 1.5f
CW_lws lws VSS 0.5f
CW_fastb fastb VSS 3f
CW_hfast hfast VSS 0.5f
CW_tfast tfast VSS 0.5f
CW_sfast sfast VSS 0.5f
.ends controller
