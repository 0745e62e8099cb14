rules:
  - rule: M1.b
    value: 0.18
    key: M1_b
    deck: rule_decks/beol/5_16_metal9.drc
