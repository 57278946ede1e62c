loris-delta integrator capacitors as the loop sees them, for the model

* Every port is held by its own source, so a port driven alone charges the top plate or the
* summing node through its own capacitor only, read from the meter current at 1 MHz.

* first integrator
x1 t1p t1n s1p s1n d1p0 d1p1 d1p2 d1p3 d1p4 d1p5 d1p6 d1n0 d1n1 d1n2 d1n3 d1n4 d1n5 d1n6 m1p m1n o1p o1n 0 int1_caps
* second integrator
x2 t2p t2n s2p s2n d2p0 d2p1 d2p2 d2p3 d2p4 d2p5 d2p6 d2n0 d2n1 d2n2 d2n3 d2n4 d2n5 d2n6 m2p m2n o2p o2n 0 int2_caps

vt1p t1p 0 0
vt1n t1n 0 0
vm1p m1p 0 0
vm1n m1n 0 0
vs1p s1p 0 0
vs1n s1n 0 0
vo1p o1p 0 0
vo1n o1n 0 0
vd1p0 d1p0 0 0
vd1p1 d1p1 0 0
vd1p2 d1p2 0 0
vd1p3 d1p3 0 0
vd1p4 d1p4 0 0
vd1p5 d1p5 0 0
vd1p6 d1p6 0 0
vd1n0 d1n0 0 0
vd1n1 d1n1 0 0
vd1n2 d1n2 0 0
vd1n3 d1n3 0 0
vd1n4 d1n4 0 0
vd1n5 d1n5 0 0
vd1n6 d1n6 0 0
vt2p t2p 0 0
vt2n t2n 0 0
vm2p m2p 0 0
vm2n m2n 0 0
vs2p s2p 0 0
vs2n s2n 0 0
vo2p o2p 0 0
vo2n o2n 0 0
vd2p0 d2p0 0 0
vd2p1 d2p1 0 0
vd2p2 d2p2 0 0
vd2p3 d2p3 0 0
vd2p4 d2p4 0 0
vd2p5 d2p5 0 0
vd2p6 d2p6 0 0
vd2n0 d2n0 0 0
vd2n1 d2n1 0 0
vd2n2 d2n2 0 0
vd2n3 d2n3 0 0
vd2n4 d2n4 0 0
vd2n5 d2n5 0 0
vd2n6 d2n6 0 0

.control
set num_threads=1
let omega = 2*pi*1e6

* sampling and integrating capacitors, fF
foreach array 1 2
  foreach side p n
    alter vs{$array}{$side} acmag = 1
    ac lin 1 1meg 1meg
    let value = 1e15*abs(imag(i(vt{$array}{$side})))/omega
    echo "int{$array}_cs_{$side}_ff = $&value"
    alter vs{$array}{$side} acmag = 0
    alter vo{$array}{$side} acmag = 1
    ac lin 1 1meg 1meg
    let value = 1e15*abs(imag(i(vm{$array}{$side})))/omega
    echo "int{$array}_ci_{$side}_ff = $&value"
    alter vo{$array}{$side} acmag = 0
    destroy all
  end
end

* DAC units, fF
foreach array 1 2
  foreach side p n
    foreach unit 0 1 2 3 4 5 6
      alter vd{$array}{$side}{$unit} acmag = 1
      ac lin 1 1meg 1meg
      let value = 1e15*abs(imag(i(vt{$array}{$side})))/omega
      echo "int{$array}_dac{$unit}_{$side}_ff = $&value"
      alter vd{$array}{$side}{$unit} acmag = 0
      destroy all
    end
  end
end
.endc

.end
