- cell: sa_list_spec
- kit: ihp-sg13g2
