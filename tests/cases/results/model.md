# Test model page

## Results

<!-- begin table model: to be generated; do not edit -->
<!-- end table model -->
