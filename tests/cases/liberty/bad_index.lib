library (nokit) {
  cell (a) {
    area : 1;
    pin (Y) {
      timing () {
        cell_fall (scalar) {
          index_1 ("0.1, 0.2x");
        }
      }
    }
  }
}
