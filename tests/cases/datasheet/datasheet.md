# Demo datasheet

## timing

<!-- BEGIN GENERATED timing -->
<!-- END GENERATED timing -->

## rows

<!-- BEGIN GENERATED rows -->
<!-- END GENERATED rows -->

## netlists

<!-- BEGIN GENERATED netlists -->
<!-- END GENERATED netlists -->

## decision

<!-- BEGIN GENERATED decision -->
<!-- END GENERATED decision -->

## mismatch

<!-- BEGIN GENERATED mismatch -->
<!-- END GENERATED mismatch -->

## powerup

<!-- BEGIN GENERATED powerup -->
<!-- END GENERATED powerup -->

## loops

<!-- BEGIN GENERATED loops -->
<!-- END GENERATED loops -->

## outputs

<!-- BEGIN GENERATED outputs -->
<!-- END GENERATED outputs -->

## dac

<!-- BEGIN GENERATED dac -->
<!-- END GENERATED dac -->

## supply

<!-- BEGIN GENERATED supply -->
<!-- END GENERATED supply -->

## model

<!-- BEGIN GENERATED model -->
<!-- END GENERATED model -->

## logic

<!-- BEGIN GENERATED logic -->
<!-- END GENERATED logic -->

## area

<!-- BEGIN GENERATED area -->
<!-- END GENERATED area -->

## curves

<!-- BEGIN GENERATED curves -->
<!-- END GENERATED curves -->

