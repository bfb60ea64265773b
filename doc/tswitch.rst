T-switch
========

The T-switch (cell ``tswitch``) joins A to B through two HV NMOS in series, MSA and MSB,
both gated by EN. Their middle node MID is labelled in the cell. While EN is low, the tie
device MT holds MID at VCM, so the inner device MSB sees almost no Vds and its channel
leaks next to nothing. An HV inverter (MPI, MNI) makes the tie's gate ENB from EN. Every
switch of the block and of the input mux will be one of these.

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Function
   * - A
     - inout
     - outer side, for example OUT across Cf
   * - B
     - inout
     - inner side, the summing node
   * - VCM
     - input
     - 1.2 V, the tie's level
   * - EN
     - input
     - 3.3 V logic, switch on when high
   * - VDD, VSS
     - supply
     - 3.3 V and ground, VSS also the body of every NMOS

.. list-table::
   :header-rows: 1

   * - Device
     - W/L (µm)
     - Role
   * - MSA, MSB
     - 4/0.5
     - series pair
   * - MT
     - 2/0.5
     - tie from MID to VCM
   * - MPI, MNI
     - 2/0.5, 1/0.5
     - inverter for ENB

Figures
-------

benches/switch.sp measures the on-resistance with 50 mV across a closed switch at VCM, and
the off-state current drawn from B at VCM while A sits at 2.8 V, with gmin at 1e-18 S. No
row of the specification reads these figures, so ``signoff run`` does not run the bench.
They come from ``signoff sim signoff/frontend.toml switch --corner C`` on the extracted
netlist, run on 2026-12-19.

.. list-table::
   :header-rows: 1

   * - Corner
     - ron_kohm
     - off_leak_fa
   * - tt
     - 1.34
     - 1.87
   * - ss
     - 1.47
     - 1.88
   * - ff
     - 1.21
     - 1.91
   * - sf
     - 1.40
     - 1.87
   * - fs
     - 1.27
     - 1.88
   * - ss_hot (85 °C)
     - 1.85
     - 16.6
   * - ff_cold (−40 °C)
     - 0.90
     - 0.17

The off-state current is the junction of MSB's diffusion on B, the same figure that
study/junction_leak.sh gives for a lone 4 µm diffusion at 1.2 V (1.87 fA at tt, 1.91 fA at
ff). The channel adds nothing visible, which is what the tie is for.

Note that the operating point of this bench converges only with reltol at its default. At
1e-4 the ss corner falls back to a transient operating point that reads nanoamperes.
