library (nokit) {
  cell (a) {
    cell_footprint : "inv";
    area :
  }
}
