# Wire RC from the kit's technology LEF
set_wire_rc -signal -layer met2
set_wire_rc -clock -layer met3
