rules:
  - rule: M1.b
    value: [0.18
    key: M1_b
