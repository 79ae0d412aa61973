* Continuous-time comparator
.subckt comparator INP INN OUT EN NBIAS VDD VSS current=1 pair_width=6u pair_length=1.5u load_length=1u

* The defaults size the regulation comparator. The phase comparator runs only from charge entry
* to DONE, so it takes four times the current, a small pair and short loads for a delay of about
* 2 ns, where a small input capacitance also keeps SENSE close behind the top plate.

* invert the enable
XMENP ENB EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 $ minimum, drives two clamp gates
XMENN ENB EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum

* bias the tail
XMT COMMON NBIAS VSS VSS sg13_lv_nmos w=2u l=2u ng=1 m={6*current} $ six bias units for each step of current

* input pair
* Each side has its own enable switch, because with one tail switch the pair itself would link MIRROR to FIRST while disabled.
XM1 MIRROR INP SOURCE1 VSS sg13_lv_nmos w={pair_width} l={pair_length} ng=2 $ 9 um2 by default for a 1.7 mV offset sigma
XM2 FIRST INN SOURCE2 VSS sg13_lv_nmos w={pair_width} l={pair_length} ng=2 $ matches XM1
XMS1 SOURCE1 EN COMMON VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ on with 0.6 V gate drive at 0.95 V common mode
XMS2 SOURCE2 EN COMMON VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ matches XMS1

* mirror load
XML1 MIRROR MIRROR VDD VDD sg13_lv_pmos w=0.5u l={load_length} ng=1 m=3 $ small, keeps MIRROR and FIRST fast
XML2 FIRST MIRROR VDD VDD sg13_lv_pmos w=0.5u l={load_length} ng=1 m=3 $ matches XML1

* second stage
* MCS is two thirds of ML2 and its sink one third of the tail, so a balanced first stage sets no offset.
XMCS SECOND FIRST VDD VDD sg13_lv_pmos w=0.5u l={load_length} ng=1 m=2 $ two load units
XMSS SECOND EN SINK VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ enable switch, small drop
XMSK SINK NBIAS VSS VSS sg13_lv_nmos w=2u l=2u ng=1 m={2*current} $ two bias units for each step of current

* hold the outputs while disabled
* FIRST low and MIRROR high while disabled, so the output starts low and rises only after a real decision.
XMCF FIRST ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ small, adds little load to FIRST
XMCM MIRROR EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 $ small
XMCP SECOND EN VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 $ small

* buffer the output
* The pull-up grows with the current, so the phase comparator's output switches higher on
* the falling SECOND and DONE comes earlier. At the default current it is twice the NMOS.
XMOP OUT SECOND VDD VDD sg13_lv_pmos w={0.3u + 0.3u*current} l=0.13u ng=1
XMON OUT SECOND VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ drives one controller gate
.ends comparator
