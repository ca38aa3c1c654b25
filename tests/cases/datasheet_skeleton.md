# Made-up datasheet for the generator's tests

Text above the table.

<!-- electrical characteristics: typed by hand -->
| old table |
<!-- end of electrical characteristics -->

Text between the blocks.

<!-- plot sources: none yet -->
<!-- end of plot sources -->

Text below.
