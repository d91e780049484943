Design failures
===============

Each entry is a failure met while the first circuit was built, with its cause and the fix that the sources now carry.

Wrapped port list of a netlisted cell
-------------------------------------
The whole circuit's operating point and transient gave NaN on every node. xschem wraps a long ``.subckt`` line into ``*+`` continuation lines, and the netlist rule restored only the first line, so phasegen lost its last ports, VDD and VSS among them. The netlist rule now restores the continuation lines too.

No operating point in power-down
--------------------------------
With EN low at time zero, the held capacitor plates, the switched ladder taps and the gated bias nodes float, and ngspice's operating point failed and fell back to a transient one. The whole-circuit benches now start from rest (``uic``) with the supply ramped over 10 ns, which is also the start-up that the part sees in use.

Internal nets merged with ports
-------------------------------
phasegen's internal nets ``en`` and ``ptr0`` merged with its ports EN and PTR0, because SPICE ignores case, so the drivers fought the bench and drew 100 uA. The internal nets were renamed ``enable`` and ``slotN``.

Slow bias start-up
------------------
The first bias took 460 to 530 ns to settle because its start-up injector let go at a low current and the core then grew slowly against the mirror gate loads. Separate output diodes keep those loads off the core, and a stronger injector lets go near the operating point, so the bias settles in 136 to 194 ns.

BIASOK stuck low at 1.32 V
--------------------------
BIASOK's threshold sink, a long NMOS gated by EN, grew with VDD and out-sank the PMOS copy, so BIASOK never rose. It now compares two PMOS unit copies against a half-current NMOS copy, with a small leak for the zero-current state.

Slow non-overlap paths
----------------------
The first phasegen had 6 to 10 gates per path, and the ending phases fell 285 to 475 ps after the edge at tt. NOR and NAND drivers straight from each pin channel brought them to 155 to 267 ps.

Finger width sets the threshold
-------------------------------
An 80 um single-finger PMOS showed a threshold of 0.72 V against 0.42 V with 5 um fingers, which left the OTA no headroom at ss_cold. Every OTA device now uses 2 to 5 um fingers, and the replicas copy their parent's finger width, which also removed a 70 uA common-mode current mismatch.

Low OTA gain
------------
A plain current-mirror OTA gave 25 dB, because the kit's LV devices have an intrinsic gain of only 7 to 27. NMOS and PMOS cascodes were added on the output branches, with the PMOS cascode gate from a diode-connected PMOS that tracks the corner and the NMOS cascode bias from a copy stacked on a triode device.

Weak ADC sampling switch
------------------------
With a 4 um NMOS ADC sampling switch, its RC dominated settling at ss_cold (2.1 %). The benches' ADC load is now behind a 16 um switch, and the datasheet states that the ADC's switch must be about 0.5 kOhm or less.

Comparator latch load
---------------------
A NAND SR latch fed straight from the StrongARM nodes loaded them differently depending on the stored state, and COMP stuck at its previous value for 0.5 mV inputs. Inverters between the latch nodes and the SR latch fixed it.

NMOS comparator pair starved at ss_cold
---------------------------------------
At the 0.405 V output common mode of ss_cold, a long-channel NMOS pair carries only about 1 uA/um, so meeting both the noise at ff_hot and the speed at ss_cold needed about 100 um a side. A PMOS pair (72 um, 0.2 um) has 0.6 V of gate drive there and is used instead of the plan's NMOS pair.

Slow output common mode at ss_cold (open)
-----------------------------------------
At ss_cold the tap weights of the first code set, 300 ns after EN, are half those of the later sets, so tap_error reads 138 %FS there while tt and ff_hot read under 1 %FS. The ADC-held outputs show the summers' output common mode at 40 mV at 300 ns, climbing about 0.6 mV/ns towards VOCM. A run of the bias and one summer alone at ss_cold shows why: the output reset switches share the ladder's VOCM tap with the outputs every period, and the tap, with 4 pF of decoupling behind the ladder's resistance, sags to 0.08 V at 100 ns instead of 0.34 V unloaded. The capacitive CMFB holds the outputs near the reset level, so the outputs and VOCM recover together and slowly. The planned fix is a low-impedance VOCM (a buffer or a stiffer tap) and a start-up check of the summers' output common mode in the startup bench. Until then the row stays in signoff/pending.

Spur script read the supply ramp as an edge
-------------------------------------------
The first spur runs reported -31 dBc at tt with 90 mVpp of signal, because the script took the supply ramp at the start of the record for DONE's rising edge and analysed the start-up. The script now looks for edges only once the supply is up and the signal is low, and a test with a ramped record covers it. The same runs analysed again give -44 to -61 dBc with 380 to 400 mVpp.
