#pragma once
#include <map>
#include <string>
#include <vector>

#include "characterise/tables.hpp"
#include "liberty/header.hpp"
#include "liberty/liberty.hpp"

namespace crossrun::characterise {

struct CellBuild {
  liberty::Group cell;
  std::vector<Failure> excluded;
};

// Fills the skeleton with the measured tables. Arcs with a failed point are left out and listed.
CellBuild build_cell(const liberty::Group& skeleton_cell, const std::vector<TableSet>& sets,
                     const liberty::Header& header, double area);

std::string library_text(const liberty::Header& header, const std::string& library_name,
                         const std::vector<liberty::Group>& cells, const std::string& comment);

std::string merge_libraries(const std::vector<std::string>& paths, const std::string& library_name,
                            const std::string& comment);

std::string excluded_text(const std::string& corner, const std::vector<Failure>& excluded);

void write_file(const std::string& path, const std::string& text);
std::string read_file(const std::string& path);

// SPICE decks: numbers to nine digits, {{key}} marks of a template filled (a mark left over
// throws), and the deck split into the lines that Session::load_circuit takes
std::string deck_number(double value);
std::string fill_deck(std::string text, const std::map<std::string, std::string>& values);
std::vector<std::string> deck_lines(const std::string& text);

}  // namespace crossrun::characterise
