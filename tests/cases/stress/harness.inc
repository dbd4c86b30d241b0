* bench harness for the stress check's tests
Xdut ina inb vdd 0 rawtrack
