.. Written by scripts/results_table.py from the sign-off records; edit that script, not this table.

.. list-table::
   :header-rows: 1
   :widths: 34 12 18 16 12 8

   * - Row
     - Limit
     - Worst (where)
     - Range over runs
     - Netlist
     - Status
   * - Ramp conversions outside the redundancy, residues beyond 0.5 V and codes not seen, both ranges, typical (transistors)
     - at most 0
     - 0 (tt)
     - 0 to 0
     - extracted array and OTA
     - met
   * - Ramp conversions outside the redundancy, residues beyond 0.5 V and codes not seen, both ranges, every corner (transistors)
     - at most 0
     - 0 (tt)
     - 0 to 0
     - extracted array and OTA
     - met
   * - Residue error at the end of amplification after trim, 1 Vpp range, 20 MS/s (extracted)
     - at most 4 mV
     - 2.863 mV (ss_cold temp=85)
     - 0.1699 to 2.863 mV
     - extracted array and OTA
     - met
   * - Residue error at the end of amplification after trim, 2 Vpp range, 20 MS/s (extracted)
     - at most 4 mV
     - 2.671 mV (ss_cold temp=85)
     - 0.1996 to 2.671 mV
     - extracted array and OTA
     - met
   * - Residue error after trim, 1 Vpp range, stretch goal
     - at most 2 mV
     - 2.863 mV (ss_cold temp=85)
     - 0.1699 to 2.863 mV
     - extracted array and OTA
     - stretch missed
   * - Residue error after trim, 2 Vpp range, stretch goal
     - at most 2 mV
     - 2.671 mV (ss_cold temp=85)
     - 0.1996 to 2.671 mV
     - extracted array and OTA
     - stretch missed
   * - Residue error at the mid trim code before trim, 1 Vpp range (reported only)
     - reported
     - 1.054 mV (ss_cold temp=85)
     - 0.0486 to 1.054 mV
     - extracted array and OTA
     - reported
   * - Residue error at the mid trim code before trim, 2 Vpp range (reported only)
     - reported
     - 0.9722 mV (ss_cold temp=85)
     - 0.0311 to 0.9722 mV
     - extracted array and OTA
     - reported
   * - Largest flash threshold error, input-referred, 1 Vpp range (transistors)
     - at most 40 mV
     - 1.595 mV (ss_cold)
     - 1.21 to 1.595 mV
     - schematic
     - met
   * - Largest flash threshold error, input-referred, 2 Vpp range (transistors)
     - at most 60 mV
     - 4.525 mV (ss_cold)
     - 2.33 to 4.525 mV
     - schematic
     - met
   * - Largest flash threshold error in each of 10 fixed-seed mismatch samples, 1 Vpp range (transistors)
     - at most 40 mV
     - 21.11 mV (tt sample 8)
     - 5.706 to 21.11 mV
     - schematic
     - met
   * - Largest flash threshold error in each of 10 fixed-seed mismatch samples, 2 Vpp range (transistors)
     - at most 60 mV
     - 27.82 mV (tt sample 8)
     - 7.538 to 27.82 mV
     - schematic
     - met
   * - OTA differential loop phase margin, amplify configuration, 1 Vpp range, worst trim code (extracted)
     - at least 60 deg
     - 84.95 deg (ff_hot)
     - 84.95 to 94.9 deg
     - extracted array and OTA
     - met
   * - OTA differential loop phase margin, amplify configuration, 2 Vpp range, worst trim code (extracted)
     - at least 60 deg
     - 84.95 deg (ff_hot)
     - 84.95 to 94.9 deg
     - extracted array and OTA
     - met
   * - OTA common-mode feedback loop phase margin, amplify configuration, worst trim code
     - at least 60 deg
     - 63.75 deg (ss_cold)
     - 63.75 to 87.34 deg
     - extracted array and OTA
     - met
   * - Clock cycles from the supply reaching 90% until the bias, common-mode loop and bootstrap capacitors give a correct conversion
     - at most 40 cycles
     - 6 cycles (ss_cold)
     - 5 to 6 cycles
     - extracted array and OTA
     - met
   * - SFDR of the reconstructed stage output, 2 Vpp range, 9.0625 MHz, 64 coherent samples (transistors)
     - at least 66 dB
     - 81.04 dB (ss_cold)
     - 81.04 to 88.5 dB
     - extracted array and OTA
     - met
   * - SFDR, 2 Vpp range, stretch goal
     - at least 72 dB
     - 81.04 dB (ss_cold)
     - 81.04 to 88.5 dB
     - extracted array and OTA
     - stretch met
   * - Input-referred noise, 2 Vpp range, 85 C: an estimate from .noise plus kT/C
     - at most 250 uV
     - 227.7 uV (ff_hot temp=85)
     - 205.5 to 227.7 uV
     - extracted array and OTA
     - met
   * - Power at 20 MS/s while converting, bench reference excluded (transistors)
     - at most 3 mW
     - 1.695 mW (tt)
     - 1.695 to 1.695 mW
     - extracted array and OTA
     - met
   * - SNDR of the model with an ideal 9-bit back end, 2 Vpp range (model)
     - at least 56 dB
     - 66.24 dB (ff_hot)
     - 66.24 to 66.56 dB
     - model
     - met
   * - Largest difference between model and transistors in residue error, both ranges
     - at most 1 mV
     - 0.1976 mV (ss_cold)
     - 0.02234 to 0.1976 mV
     - model and extracted array and OTA
     - met
   * - Encoder vectors that disagree with the model's encoding
     - at most 0
     - 0 (tt)
     - 0 to 0
     - RTL (Icarus)
     - met
   * - Encoder outputs still unknown after reset
     - at most 0
     - 0 (tt)
     - 0 to 0
     - RTL (Icarus)
     - met
   * - Routing violations of the encoder in the stock OpenROAD flow
     - at most 0
     - 0 (tt)
     - 0 to 0
     - routed encoder
     - met
   * - Worst setup or hold slack of the routed encoder at the slow corner, 5% derate
     - at least 0 ns
     - 0.67 ns (tt)
     - 0.67 to 0.67 ns
     - routed encoder
     - met
   * - Worst setup or hold slack of the routed encoder at the fast corner, 5% derate
     - at least 0 ns
     - 0.203 ns (tt)
     - 0.203 to 0.203 ns
     - routed encoder
     - met
   * - Largest systematic difference between any sampling capacitor and the feedback capacitor of its side, bottom plate to summing node, parasitics of the drawn array included (extracted)
     - at most 300 ppm
     - 0 ppm (tt)
     - 0 to 0 ppm
     - extracted array
     - met
   * - OTA differential loop phase margin in the amplify configuration, worst trim code, drawn OTA (extracted)
     - at least 60 deg
     - 84.64 deg (ff_hot)
     - 84.64 to 95.35 deg
     - extracted OTA
     - met
