# Datasheet

## Specification rows

<!-- rows: written by doc/plots/rows.py -->
<!-- rows end -->

## After
