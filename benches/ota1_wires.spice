* OTA1 wire loads from int1's extraction

* The benches that run ota1 and int1net as schematics carry the wiring of
* int1's capacitance-only extraction as net totals on the instance xo1.
* They stay out of xschem/ota1.sch because that schematic is part of int1's
* LVS netlist. The fold nodes keep their coupling to each other, because it
* loads them differentially twice over.

* summing nodes
cwsump x1p 0 143f
cwsumn x1n 0 146f

* fold nodes
cwfoldp xo1.foldp 0 118f
cwfoldn xo1.foldn 0 128f
cwfold xo1.foldp xo1.foldn 57f

* gain-boost gates
cwgcp xo1.gcp 0 106f
cwgcn xo1.gcn 0 106f

* outputs
cwoutp out1p 0 236f
cwoutn out1n 0 246f
