# Test page

## Results

<!-- begin table results: to be generated; do not edit -->
| placeholder |
<!-- end table results -->

Text between the tables stays.

<!-- begin table cost: to be generated; do not edit -->
<!-- end table cost -->
