Cell conventions
================

Every analog block is one hand-written ngspice subcircuit in ``cells/``, named as its file.
``cells/pll.sp`` only wires them.

Devices
-------

ASAP7 devices are BSIM-CMG through OSDI, so instance names start with ``N`` and take
``nmos_lvt``, ``pmos_lvt`` (or ``_rvt``, ``_slvt``) with ``l=21n`` and a fin count ``nfin``.
A longer device is drawn as a stack of series devices with a shared gate.
Matched devices are repeated unit instances, because mismatch is a threshold offset drawn
for each instance whatever its fin count. No ``m=`` is put on our own subcircuits.

Parasitics and passives
-----------------------

Every net local to a subcircuit carries ``C... net vss {wire}``. Resistors are written
``{7.5k*rscale}`` and capacitors ``{17p*cscale}``, so that the corners move them.

Ports
-----

Buses are flattened with the most significant bit first (``band3 band2 band1 band0``),
since brackets in node names are not portable between ngspice and the netlisters.

=========  ==================================================  ==========================
cell       ports                                               note
=========  ==================================================  ==========================
bias       vdd vss en ibn ibp                                  bias lines, see below
pfd        vdd vss en ref fb up upb dn dnb                     up and dn active high
cp         vdd vss en up upb dn dnb icp3 icp2 icp1 icp0 ibn    pump code in 5 uA units
           vctrl
filter     vdd vss en vctrl pre                                pre high presets vctrl
vco        vdd vss en vctrl band3 band2 band1 band0 ibn fast   fast shorts the band
           out tap                                             line's low-pass
prescaler  vdd vss in out                                      divide by 2
counter    vdd vss clk msel1 msel0 out                         divide by 6 + msel
buffer     vdd vss in out                                      drives 50 fF
=========  ==================================================  ==========================

Bias lines
----------

``ibn`` is the gate line of the bias cell's NMOS mirror and ``ibp`` that of its PMOS mirror.
One unit device is two ``nmos_lvt`` (or ``pmos_lvt``) with ``nfin=1`` in series, and it conducts
5 uA with its gate on the line and at least 0.15 V across it. A block takes a multiple of 5 uA by
repeating the unit, so every current in the design scales with the bias cell's 1/R.
The bias cell's lines are slow nodes, so a block that switches a large current keeps its own
decoupling on its side of the line.

Ring
----

The ring's mirrors copy one control current into every stage, so an offset in a diode moves
every band at once. The diodes and the copy are therefore built of several stacked pairs (the
PMOS diode eight, the copy and the NMOS diode four), and each mirror branch has its own
degeneration resistor at its rail. The resistors are written for a stage's worth of fins
(``{150*rscale}`` on the PMOS side, ``{300*rscale}`` on the NMOS side), and a branch of half
the fins takes twice the resistance, so every branch drops the same voltage. The jitter
estimate copies stage 0 by name into its noise decks (``RSp0``, ``NSp0a``, ``NSp0b``, ``NIp0``,
``NIn0``, ``NSn0b``, ``NSn0a``, ``RSn0``), so a change to that stage must keep those names.
