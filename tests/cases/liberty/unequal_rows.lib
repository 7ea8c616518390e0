library (nokit) {
  cell (a) {
    area : 1;
    pin (Y) {
      timing () {
        cell_fall (scalar) {
          values ("0.1, 0.2", \
                  "0.3");
        }
      }
    }
  }
}
