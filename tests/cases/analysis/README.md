# Sweep fixtures

The files `sweep_CORNER.csv` hold the simulated drain currents (A, magnitudes) of every pfet_01v8_lvt and nfet_01v8_lvt size on the fit grid, one file a corner, with the model's own threshold on the `vth` rows. `northresh_cells.analysis.fits` fits equations (10) and (11) of "An Ultra Low-Voltage Ultra Low-Power Memristor" to them. They are remade with `python3 -m northresh_cells.analysis sweep`, which runs one ngspice process a corner.

`capacitance.csv` holds the capacitances per um of width of the same devices at every grid length, read from one ngspice operating point at tt and 0 C (pfets as DTMOS devices, nfets with the body at the source, |VGS| = 0.15 V, |VDS| = 0.25 V). It is remade with `python3 -m northresh_cells.analysis capacitance`. `sizing_example.toml` is a device table written for the junction check's tests, in the form of cells/ulv_opamp/sizing.toml.
