# release bench: release count one short at ff_hot

The first release bench counted the rising edges of rel as the mean of a 0/1 edge vector times its length, as the wake-up bench does. At ff_hot that product came out as 3.9999 for four releases, so the comparison with the expected count failed and the measurement loop stopped after three releases. The bench reported a margin of -1000 ns for a channel that worked.

The count is now rounded to the nearest integer before it is compared and used as the loop bound.
