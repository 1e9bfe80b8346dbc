# voltdom wire parasitics for ORFS estimates (sourced by every stage): the layer resistance and capacitance
# come from views/voltdom.tlef (RESISTANCE RPERSQ, CAPACITANCE CPERSQDIST, EDGECAPACITANCE), so only the
# layer estimated wires use is chosen here: met2, the lowest signal and clock layer of config.mk.
set_wire_rc -signal -layer met2
set_wire_rc -clock -layer met2
