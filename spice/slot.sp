* slot of the analog delay line

* Four tap units that sample together on ACQ and are read one per period.
* Unit r holds tap r's sample; the top level wires RDr to PTR[(k+r+1) mod 5].
.subckt slot
+ bl03p bl03n bl02p bl02n bl01p bl01n bl00p bl00n
+ bl13p bl13n bl12p bl12n bl11p bl11n bl10p bl10n
+ bl23p bl23n bl22p bl22n bl21p bl21n bl20p bl20n
+ bl33p bl33n bl32p bl32n bl31p bl31n bl30p bl30n
+ acq acqb top rd0 rd1 rd2 rd3 vcmi sump sumn vdd vss

* tap units
xu0 bl03p bl03n bl02p bl02n bl01p bl01n bl00p bl00n acq acqb top rd0 vcmi sump sumn vdd vss shunit
xu1 bl13p bl13n bl12p bl12n bl11p bl11n bl10p bl10n acq acqb top rd1 vcmi sump sumn vdd vss shunit
xu2 bl23p bl23n bl22p bl22n bl21p bl21n bl20p bl20n acq acqb top rd2 vcmi sump sumn vdd vss shunit
xu3 bl33p bl33n bl32p bl32n bl31p bl31n bl30p bl30n acq acqb top rd3 vcmi sump sumn vdd vss shunit

* bus segment across the slot, about 60 um of metal 2 a side
xwsp sump vss cparasitic c=8f
xwsn sumn vss cparasitic c=8f
.ends slot
