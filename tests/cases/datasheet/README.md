# small

## Results

<!-- results: written by make datasheet from the last signoff run -->
an old table
<!-- end of results -->

## Use
