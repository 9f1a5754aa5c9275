# Shape run at ss lost to one singular matrix

The first ss run of the shape record stopped at its last point (range 2, code 11, the long channel's pilot, second run of its solve) with a singular matrix, and the readings of every other ss point, about 30 CPU minutes of them, were lost with it, because a failed point ended the whole corner. A point that cannot be solved is now kept in the record as failed, its corner goes on, and the record counts it against the limit. The ss corner was run again with its three ranges side by side and solved every point, that one included.
