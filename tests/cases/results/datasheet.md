# Test datasheet

<!-- begin table results: to be generated; do not edit -->
<!-- end table results -->

## Logic

<!-- begin table logic: to be generated; do not edit -->
<!-- end table logic -->

<!-- begin table settings: to be generated; do not edit -->
<!-- end table settings -->

<!-- begin table wires: to be generated; do not edit -->
<!-- end table wires -->

<!-- begin table bringup: to be generated; do not edit -->
<!-- end table bringup -->

The end of the page.
