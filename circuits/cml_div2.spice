* CML master-slave divide-by-2
.subckt cml_div2 inp inn outp outn vbn vdda vss

* clock level shift
* The clock pair sits under the data pairs, so its bases are moved one VBE down. The npn13G2 Vce here
* stays below 1.2 V at vdda 1.89 V.
xshiftp vdda inp clockp vss npn13G2 Nx=1 selft=0    $ emitter follower, 25 uA
xshiftn vdda inn clockn vss npn13G2 Nx=1 selft=0    $ matched to xshiftp
* Two bias units in series give half a unit, which is enough to drive the clock pair bases.
xshifttailp clockp vbn stackp vss sg13_hv_nmos w=5u l=1u ng=1
xshiftstackp stackp vbn vss vss sg13_hv_nmos w=5u l=1u ng=1
xshifttailn clockn vbn stackn vss sg13_hv_nmos w=5u l=1u ng=1
xshiftstackn stackn vbn vss vss sg13_hv_nmos w=5u l=1u ng=1

* master, tracks while inp is high
xmtrack1 masn outn mtrack vss npn13G2 Nx=1 selft=0    $ takes the inverted slave output, so the pair toggles
xmtrack2 masp outp mtrack vss npn13G2 Nx=1 selft=0
xmhold1 masn masp mhold vss npn13G2 Nx=1 selft=0
xmhold2 masp masn mhold vss npn13G2 Nx=1 selft=0
xmclock1 mtrack clockp mtail vss npn13G2 Nx=1 selft=0
xmclock2 mhold clockn mtail vss npn13G2 Nx=1 selft=0
* The tail has only about 0.2 V across it at ff_cold and runs in triode there, near 40 uA.
xmtail mtail vbn vss vss sg13_hv_nmos w=5u l=1u ng=1    $ one bias unit
xmload1 vdda masp vss rppd w=1u l=30u    $ 8 kohm, 300 mV at 40 uA
xmload2 vdda masn vss rppd w=1u l=30u    $ matched to xmload1

* slave, tracks while inn is high
xstrack1 outn masp strack vss npn13G2 Nx=1 selft=0
xstrack2 outp masn strack vss npn13G2 Nx=1 selft=0
xshold1 outp outn shold vss npn13G2 Nx=1 selft=0
xshold2 outn outp shold vss npn13G2 Nx=1 selft=0
xsclock1 strack clockn stail vss npn13G2 Nx=1 selft=0
xsclock2 shold clockp stail vss npn13G2 Nx=1 selft=0
xstail stail vbn vss vss sg13_hv_nmos w=5u l=1u ng=1    $ as xmtail
xsload1 vdda outp vss rppd w=1u l=30u    $ as xmload1
xsload2 vdda outn vss rppd w=1u l=30u
.ends cml_div2
