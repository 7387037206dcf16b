* CML master-slave divide-by-2
.subckt cml_div2 inp inn outp outn vbn vdda vss

* clock level shift
* A whole VBE of shift left the tails 55 mV at ss, -40 C and 1.71 V, so each follower output is pulled
* back up by 3/10 of its drop from vdda. The clock pair's collector-base junction then sits about
* 0.25 V forward, and the divider still divides at every corner from -40 to 125 C.
xshiftp vdda inp emitterp vss npn13G2 Nx=1 selft=0    $ emitter follower, 25 uA tail less about 10 uA into the divider
xshiftn vdda inn emittern vss npn13G2 Nx=1 selft=0    $ matched to xshiftp
xtopp vdda clockp vss rhigh w=0.5u l=25.7u    $ 70 kohm, with xbotp sets the 3/10 pull-up
xbotp clockp emitterp vss rhigh w=0.5u l=11u    $ 30 kohm
xspeedp clockp emitterp cap_cmim w=4.8u l=4.8u    $ about 35 fF, carries the edges past the 21 kohm divider
xtopn vdda clockn vss rhigh w=0.5u l=25.7u    $ matched to xtopp
xbotn clockn emittern vss rhigh w=0.5u l=11u    $ matched to xbotp
xspeedn clockn emittern cap_cmim w=4.8u l=4.8u    $ matched to xspeedp
* Two bias units in series give half a unit, which is enough to drive the clock pair bases.
xshifttailp emitterp vbn stackp vss sg13_hv_nmos w=5u l=1u ng=1    $ upper half of the follower tail
xshiftstackp stackp vbn vss vss sg13_hv_nmos w=5u l=1u ng=1    $ lower half of the follower tail
xshifttailn emittern vbn stackn vss sg13_hv_nmos w=5u l=1u ng=1    $ as xshifttailp
xshiftstackn stackn vbn vss vss sg13_hv_nmos w=5u l=1u ng=1    $ as xshiftstackp

* master, tracks while inp is high
xmtrack1 masn outn mtrack vss npn13G2 Nx=1 selft=0    $ takes the inverted slave output, so the pair toggles
xmtrack2 masp outp mtrack vss npn13G2 Nx=1 selft=0    $ matched to xmtrack1
xmhold1 masn masp mhold vss npn13G2 Nx=1 selft=0    $ cross-coupled hold pair, same size as the track pair
xmhold2 masp masn mhold vss npn13G2 Nx=1 selft=0    $ matched to xmhold1
xmclock1 mtrack clockp mtail vss npn13G2 Nx=1 selft=0    $ steers the tail to the track pair
xmclock2 mhold clockn mtail vss npn13G2 Nx=1 selft=0    $ matched to xmclock1
xmtail mtail vbn vss vss sg13_hv_nmos w=5u l=1u ng=1    $ one bias unit, its drain at 0.26 V or more
xmload1 vdda masp vss rppd w=1u l=30u    $ 8 kohm, 330 to 390 mV of swing
xmload2 vdda masn vss rppd w=1u l=30u    $ matched to xmload1

* slave, tracks while inn is high
xstrack1 outn masp strack vss npn13G2 Nx=1 selft=0    $ as xmtrack1
xstrack2 outp masn strack vss npn13G2 Nx=1 selft=0    $ as xmtrack2
xshold1 outp outn shold vss npn13G2 Nx=1 selft=0    $ as xmhold1
xshold2 outn outp shold vss npn13G2 Nx=1 selft=0    $ as xmhold2
xsclock1 strack clockn stail vss npn13G2 Nx=1 selft=0    $ as xmclock1
xsclock2 shold clockp stail vss npn13G2 Nx=1 selft=0    $ as xmclock2
xstail stail vbn vss vss sg13_hv_nmos w=5u l=1u ng=1    $ as xmtail
xsload1 vdda outp vss rppd w=1u l=30u    $ as xmload1
xsload2 vdda outn vss rppd w=1u l=30u    $ as xmload2
.ends cml_div2
