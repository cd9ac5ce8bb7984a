# Test datasheet

Text before the tables stays.

<!-- begin generated: results -->
old results
<!-- end generated: results -->

Text between the tables stays.

<!-- begin generated: area -->
<!-- end generated: area -->

<!-- begin generated: stress -->
old stress
<!-- end generated: stress -->

Text after the tables stays.
