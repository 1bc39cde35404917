# ============================================================================
# lna.yaml    CACE datasheet of the 2.44 GHz cascode LNA
# ============================================================================
#
# Written by sasha/bin/sasha datasheet from signoff/lna.limits.toml and
# signoff/lna.toml. Do not edit. The rows and corners are those of the
# locked limits. Each row runs its bench from cace/templates at every corner,
# or at the typical corner over its samples. CACE is run from the
# repository, where spiceinit_path is found.

name: lna
description: 2.44 GHz inductively degenerated cascode LNA of the SASHA front end
PDK: ihp-sg13g2
cace_format: 5.2

paths:
  root: ..
  schematic: design/lna
  netlist: build/cace/netlist
  runs: build/cace/runs
  documentation: build/cace/documentation
  templates: cace/templates
  scripts: cace/scripts

pins:
  RFIN:
    description: 'RF input, through Cin to the base of Q1'
    direction: input
    type: signal
  RFOUT:
    description: 'RF output of the tank through Cout'
    direction: output
    type: signal
  VCC:
    description: 'supply'
    direction: inout
    type: power
  GNDE:
    description: 'emitter return of Q1 through Le'
    direction: inout
    type: ground
  GND:
    description: 'ground of the block'
    direction: inout
    type: ground
  IREF:
    description: 'reference current sunk from the block'
    direction: input
    type: signal

default_conditions:
  corner:
    display: Corner
    description: 'corner of the locked limits'
    typical: typical
  vdd:
    display: Supply
    unit: V
    typical: 1.2
  seed:
    display: Seed
    description: 'seed of the mismatch sample'
    typical: 1

parameters:
  s21:
    display: 's21'
    description: 'S21 at 2.44 GHz, 50 ohm source and load'
    spec:
      s21_db:
        display: 's21_db'
        unit: 'dB'
        minimum:
          value: 15
    tool:
      ngspice:
        template: sp.sch
        spiceinit_path: cace/spiceinit
        format: ascii
        suffix: .data
        variables: [null, null]
        script: sp_figures.py
        script_variables: [s21_db, nf_db, s22_db, zin_re, zin_im, s11_max_db, mu_min, k_min]
    conditions:
      corner:
        enumerate: [typical, slow_cold, slow_hot, fast_cold, fast_hot]
  nf:
    display: 'nf'
    description: 'noise figure at 2.44 GHz, 50 ohm source, off-chip network and package included'
    spec:
      nf_db:
        display: 'nf_db'
        unit: 'dB'
        maximum:
          value: 3.5
    tool:
      ngspice:
        template: sp.sch
        spiceinit_path: cace/spiceinit
        format: ascii
        suffix: .data
        variables: [null, null]
        script: sp_figures.py
        script_variables: [s21_db, nf_db, s22_db, zin_re, zin_im, s11_max_db, mu_min, k_min]
    conditions:
      corner:
        enumerate: [typical, slow_cold, slow_hot, fast_cold, fast_hot]
  s11:
    display: 's11'
    description: 'worst S11 from 2.4 to 2.4835 GHz'
    spec:
      s11_max_db:
        display: 's11_max_db'
        unit: 'dB'
        maximum:
          value: -10
    tool:
      ngspice:
        template: sp.sch
        spiceinit_path: cace/spiceinit
        format: ascii
        suffix: .data
        variables: [null, null]
        script: sp_figures.py
        script_variables: [s21_db, nf_db, s22_db, zin_re, zin_im, s11_max_db, mu_min, k_min]
    conditions:
      corner:
        enumerate: [typical, slow_cold, slow_hot, fast_cold, fast_hot]
  supply_current:
    display: 'supply_current'
    description: 'all DC current drawn by the block, bias reference included, in mA'
    spec:
      supply_ma:
        display: 'supply_ma'
        maximum:
          value: 2.0
    tool:
      ngspice:
        template: dc.sch
        spiceinit_path: cace/spiceinit
        format: ascii
        suffix: .data
        variables: [null, supply_ma, ic_q1, vbe_q1, vce_q1]
    conditions:
      corner:
        enumerate: [typical, slow_cold, slow_hot, fast_cold, fast_hot]
  stability:
    display: 'stability'
    description: 'least Edwards-Sinsky mu from 0.1 to 10 GHz'
    spec:
      mu_min:
        display: 'mu_min'
        minimum:
          value: 1.0
    tool:
      ngspice:
        template: sp.sch
        spiceinit_path: cace/spiceinit
        format: ascii
        suffix: .data
        variables: [null, null]
        script: sp_figures.py
        script_variables: [s21_db, nf_db, s22_db, zin_re, zin_im, s11_max_db, mu_min, k_min]
    conditions:
      corner:
        enumerate: [typical, slow_cold, slow_hot, fast_cold, fast_hot]
  supply_current_mismatch:
    display: 'supply_current_mismatch'
    description: 'bias mirror mismatch, 20 fixed seeds, in mA'
    spec:
      supply_ma:
        display: 'supply_ma'
        maximum:
          value: 2.0
    tool:
      ngspice:
        template: dc.sch
        spiceinit_path: cace/spiceinit
        format: ascii
        suffix: .data
        variables: [null, supply_ma, ic_q1, vbe_q1, vce_q1]
    conditions:
      corner:
        enumerate: [typical_mismatch]
      seed:
        enumerate: [1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20]
  s21_supply:
    display: 's21_supply'
    description: 'S21 with the supply 5 percent off'
    spec:
      s21_db:
        display: 's21_db'
        unit: 'dB'
        minimum:
          value: 15
          fail: false
    tool:
      ngspice:
        template: sp.sch
        spiceinit_path: cace/spiceinit
        format: ascii
        suffix: .data
        variables: [null, null]
        script: sp_figures.py
        script_variables: [s21_db, nf_db, s22_db, zin_re, zin_im, s11_max_db, mu_min, k_min]
    conditions:
      corner:
        enumerate: [typical, slow_cold, slow_hot, fast_cold, fast_hot]
      vdd:
        enumerate: [1.14, 1.26]
  nf_supply:
    display: 'nf_supply'
    description: 'noise figure with the supply 5 percent off'
    spec:
      nf_db:
        display: 'nf_db'
        unit: 'dB'
        maximum:
          value: 3.5
          fail: false
    tool:
      ngspice:
        template: sp.sch
        spiceinit_path: cace/spiceinit
        format: ascii
        suffix: .data
        variables: [null, null]
        script: sp_figures.py
        script_variables: [s21_db, nf_db, s22_db, zin_re, zin_im, s11_max_db, mu_min, k_min]
    conditions:
      corner:
        enumerate: [typical, slow_cold, slow_hot, fast_cold, fast_hot]
      vdd:
        enumerate: [1.14, 1.26]

# Rows of the limits that this datasheet leaves out:
#   iip3, since its bench ip3 has no template in this datasheet
#   p1db, since its bench p1db has no template in this datasheet
#   core_area, since lna.area_um2 is the layout area that signoff measures, not a bench figure
