library (nokit) {
  cell (a) {
    area : 1;
    cell_footprint : "inv;
  }
}
