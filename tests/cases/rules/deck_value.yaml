rules:
  - rule: NW.c
    value: 0.24
    key: NW_e
    deck: rule_decks/sg13g2_maximal.drc
