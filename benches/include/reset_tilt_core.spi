.include benches/include/puf_timing.spi
.include benches/include/reset_tilt_controls.spi
.include benches/include/drawn_circuit.spi

* The default sparse solver took four times as long on the extracted array, for the same splits.
.options klu
