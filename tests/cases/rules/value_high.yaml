rules:
  - rule: M1.b
    value: 0.185
    key: M1_b
    deck: rule_decks/beol/5_16_metal1.drc
