.subckt trim_ladder rtop avss trim4 trim3 trim2 trim1 trim0

* FIXED PART
xr0 rtop n16 avss rppd w=2u l=131u            ; R0 about 17 kOhm

* SEGMENTS
* Every segment is built from the same 4 x 2.8 um strip (Ru) so that the
* binary ratios hold over process.
xr16a n16 n16a avss rppd w=4u l=2.8u    ; Ru
xr16b n16a n16b avss rppd w=4u l=2.8u    ; Ru
xr16c n16b n16c avss rppd w=4u l=2.8u    ; Ru
xr16d n16c n16d avss rppd w=4u l=2.8u    ; Ru
xr16e n16d n16e avss rppd w=4u l=2.8u    ; Ru
xr16f n16e n16f avss rppd w=4u l=2.8u    ; Ru
xr16g n16f n16g avss rppd w=4u l=2.8u    ; Ru
xr16h n16g n16h avss rppd w=4u l=2.8u    ; Ru
xr16i n16h n16i avss rppd w=4u l=2.8u    ; Ru
xr16j n16i n16j avss rppd w=4u l=2.8u    ; Ru
xr16k n16j n16k avss rppd w=4u l=2.8u    ; Ru
xr16l n16k n16l avss rppd w=4u l=2.8u    ; Ru
xr16m n16l n16m avss rppd w=4u l=2.8u    ; Ru
xr16n n16m n16n avss rppd w=4u l=2.8u    ; Ru
xr16o n16n n16o avss rppd w=4u l=2.8u    ; Ru
xr16p n16o n8 avss rppd w=4u l=2.8u    ; Ru
xr8a n8 n8a avss rppd w=4u l=2.8u    ; Ru
xr8b n8a n8b avss rppd w=4u l=2.8u    ; Ru
xr8c n8b n8c avss rppd w=4u l=2.8u    ; Ru
xr8d n8c n8d avss rppd w=4u l=2.8u    ; Ru
xr8e n8d n8e avss rppd w=4u l=2.8u    ; Ru
xr8f n8e n8f avss rppd w=4u l=2.8u    ; Ru
xr8g n8f n8g avss rppd w=4u l=2.8u    ; Ru
xr8h n8g n4 avss rppd w=4u l=2.8u    ; Ru
xr4a n4 n4a avss rppd w=4u l=2.8u    ; Ru
xr4b n4a n4b avss rppd w=4u l=2.8u    ; Ru
xr4c n4b n4c avss rppd w=4u l=2.8u    ; Ru
xr4d n4c n2 avss rppd w=4u l=2.8u    ; Ru
xr2a n2 n2a avss rppd w=4u l=2.8u    ; Ru
xr2b n2a n1 avss rppd w=4u l=2.8u    ; Ru
xr1a n1 avss avss rppd w=4u l=2.8u    ; Ru

* SWITCHES
* Each switch is under 5 Ohm with 2.7 V on its gate, so that all five closed stay
* under 0.15% of R(16) and a carry keeps the step of one code.
xs16 n16 trim4 n8 avss sg13_hv_nmos w=480u l=0.45u ng=48    ; 3.3 Ohm at 2.7 V
xs8 n8 trim3 n4 avss sg13_hv_nmos w=480u l=0.45u ng=48      ; 3.3 Ohm at 2.7 V
xs4 n4 trim2 n2 avss sg13_hv_nmos w=480u l=0.45u ng=48      ; 3.3 Ohm at 2.7 V
xs2 n2 trim1 n1 avss sg13_hv_nmos w=480u l=0.45u ng=48      ; 3.3 Ohm at 2.7 V
xs1 n1 trim0 avss avss sg13_hv_nmos w=480u l=0.45u ng=48    ; 3.3 Ohm at 2.7 V
.ends trim_ladder
