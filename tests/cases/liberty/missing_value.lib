library (nokit) {
  cell (a) {
    area : ;
  }
}
