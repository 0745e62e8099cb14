rules:
  - rule: M1.a
    value: 0.16
    line: "m1_a_l.output('M1.a'"
    deck: rule_decks/beol/5_16_metal1.drc
