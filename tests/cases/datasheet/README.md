# Demo

## Results

Hand-written text stays.

<!-- BEGIN GENERATED results -->
<!-- END GENERATED results -->

Hand-written text after.
