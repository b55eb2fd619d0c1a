PTAT core started to a 12 nA state
==================================

The first start-up circuit let the core settle in a low state of about 12 nA, where the start-up device had
already turned off. The start-up now holds its kick on a node charged from VDD through a MIM capacitor, and an
lvt sense device, which turns on only once the core runs near its intended current, discharges that node. The
kick then lasts until the core is fully up, and nothing flows once it is discharged. ptat_start gave 14.3 us at
tt through sign-off and 22.1 us at ss and 14.2 us at ff by hand, before VPTAT got its decoupling capacitor.
