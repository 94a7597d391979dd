#include "characterise/tables.hpp"

#include <cstdio>
#include <fstream>
#include <stdexcept>

#include <nlohmann/json.hpp>

namespace crossrun::characterise {

using nlohmann::json;

void save_tables(const TableSet& tables, const std::string& path) {
  json document = {{"cell", tables.cell},   {"corner", tables.corner},           {"config", tables.config},
                   {"configuration", tables.configuration}, {"cache_hits", tables.cache_hits},
                   {"group", tables.group}, {"command", tables.command},         {"runs", tables.runs},
                   {"time_points", tables.time_points}, {"spice_seconds", tables.spice_seconds},
                   {"cpu_seconds", tables.cpu_seconds}};
  document["entries"] = json::array();
  for (const auto& entry : tables.entries) {
    document["entries"].push_back({{"kind", entry.kind}, {"pin", entry.pin}, {"related_pin", entry.related_pin},
                                   {"when", entry.when}, {"related_pg_pin", entry.related_pg_pin},
                                   {"arc", entry.arc}, {"index_1", entry.index_1}, {"index_2", entry.index_2},
                                   {"values", entry.values}});
    if (!entry.timing_type.empty()) document["entries"].back()["timing_type"] = entry.timing_type;
    if (!entry.history.empty()) document["entries"].back()["history"] = entry.history;
  }
  document["failures"] = json::array();
  for (const auto& failure : tables.failures) {
    document["failures"].push_back({{"arc", failure.arc}, {"point", failure.point}, {"message", failure.message}});
  }
  document["short_circuit"] = json::array();
  for (const auto& point : tables.short_circuit) {
    document["short_circuit"].push_back({{"arc", point.arc}, {"slew", point.slew}, {"load", point.load},
                                         {"energy", point.energy}, {"channel", point.channel}, {"probe", point.probe},
                                         {"internal", point.internal}, {"gate_transition", point.gate_transition}});
  }

  document["notes"] = tables.notes;
  document["side_checks"] = json::array();
  for (const auto& check : tables.side_checks) {
    document["side_checks"].push_back({{"arc", check.arc}, {"slew", check.slew}, {"load", check.load},
                                       {"states", check.states}, {"vdd", check.vdd}, {"vss", check.vss},
                                       {"move", check.move}, {"bound", check.bound}});
  }
  document["leakage_sides"] = json::array();
  for (const auto& sides : tables.leakage_sides) {
    document["leakage_sides"].push_back({{"arc", sides.arc}, {"vdd", sides.vdd}, {"vss", sides.vss}, {"inputs", sides.inputs}});
  }

  document["constraint_points"] = json::array();
  for (const auto& point : tables.constraint_points) {
    document["constraint_points"].push_back({{"arc", point.arc}, {"constrained_slew", point.constrained_slew},
                                             {"related_slew", point.related_slew}, {"ok", point.ok}, {"value", point.value},
                                             {"fail_end", point.fail_end}, {"pass_end", point.pass_end},
                                             {"estimated", point.estimated}, {"widened", point.widened}, {"runs", point.runs},
                                             {"reference_delay", point.reference_delay}, {"cpu_seconds", point.cpu_seconds}});
    if (!point.state.empty()) document["constraint_points"].back()["state"] = point.state;
  }

  document["history_spreads"] = json::array();
  for (const auto& spread : tables.history_spreads) {
    json histories = json::array();
    for (const auto& history : spread.histories)
      histories.push_back({{"history", history.history}, {"vdd", history.vdd}, {"vss", history.vss}});
    document["history_spreads"].push_back({{"arc", spread.arc}, {"slew", spread.slew}, {"histories", histories},
                                           {"vdd", spread.vdd}, {"vss", spread.vss}, {"ratio", spread.ratio}});
  }

  // rename into place so a killed job leaves no partial file
  const std::string temporary = path + ".partial";
  {
    std::ofstream out(temporary);
    if (!out) throw std::runtime_error("cannot write " + temporary);
    out << document.dump(1) << "\n";
    if (!out) throw std::runtime_error("cannot write " + temporary);
  }
  if (std::rename(temporary.c_str(), path.c_str()) != 0) throw std::runtime_error("cannot rename " + temporary);
}

TableSet load_tables(const std::string& path) {
  std::ifstream in(path);
  if (!in) throw std::runtime_error("cannot read tables " + path);
  json document;
  try {
    in >> document;
  } catch (const json::exception& error) {
    throw std::runtime_error(path + ": " + error.what());
  }

  try {
    TableSet tables;
    tables.cell = document.at("cell");
    tables.corner = document.at("corner");
    tables.config = document.at("config");
    tables.configuration = document.at("configuration");
    tables.cache_hits = document.at("cache_hits");
    tables.group = document.at("group");
    tables.command = document.at("command");
    tables.runs = document.at("runs");
    tables.time_points = document.at("time_points");
    tables.spice_seconds = document.at("spice_seconds");
    tables.cpu_seconds = document.at("cpu_seconds");
    for (const auto& item : document.at("entries")) {
      Entry entry;
      entry.kind = item.at("kind");
      entry.pin = item.at("pin");
      entry.related_pin = item.at("related_pin");
      entry.when = item.at("when");
      entry.related_pg_pin = item.at("related_pg_pin");
      entry.arc = item.at("arc");
      entry.index_1 = item.at("index_1").get<std::vector<double>>();
      entry.index_2 = item.at("index_2").get<std::vector<double>>();
      entry.values = item.at("values").get<std::vector<double>>();
      if (item.contains("timing_type")) entry.timing_type = item.at("timing_type");
      if (item.contains("history")) entry.history = item.at("history");
      std::size_t expected = std::max<std::size_t>(1, entry.index_1.size()) * std::max<std::size_t>(1, entry.index_2.size());
      if (entry.values.size() != expected) throw std::runtime_error("entry " + entry.kind + " of " + entry.pin + " has " +
                                                                    std::to_string(entry.values.size()) + " values, expected " +
                                                                    std::to_string(expected));
      tables.entries.push_back(entry);
    }
    for (const auto& item : document.at("failures")) {
      tables.failures.push_back({item.at("arc"), item.at("point"), item.at("message")});
    }
    for (const auto& item : document.at("short_circuit")) {
      tables.short_circuit.push_back({item.at("arc"), item.at("slew"), item.at("load"), item.at("energy"),
                                      item.at("channel"), item.at("probe"), item.at("internal"),
                                      item.at("gate_transition")});
    }
    // files written before notes were kept have none
    if (document.contains("notes")) tables.notes = document.at("notes").get<std::vector<std::string>>();
    if (document.contains("side_checks")) {
      for (const auto& item : document.at("side_checks")) {
        SideCheck check{item.at("arc"), item.at("slew"), item.at("load"), item.at("states").get<std::vector<std::string>>(),
                        item.at("vdd").get<std::vector<double>>(), item.at("vss").get<std::vector<double>>(),
                        item.at("move"), item.at("bound")};
        if (check.vdd.size() != check.states.size() || check.vss.size() != check.states.size())
          throw std::runtime_error("side check of " + check.arc + " has energies for another number of states");
        tables.side_checks.push_back(check);
      }
    }
    if (document.contains("leakage_sides")) {
      for (const auto& item : document.at("leakage_sides"))
        tables.leakage_sides.push_back({item.at("arc"), item.at("vdd"), item.at("vss"), item.at("inputs")});
    }
    if (document.contains("constraint_points")) {
      for (const auto& item : document.at("constraint_points")) {
        ConstraintPoint point;
        point.arc = item.at("arc");
        point.state = item.value("state", "");
        point.constrained_slew = item.at("constrained_slew");
        point.related_slew = item.at("related_slew");
        point.ok = item.at("ok");
        point.value = item.at("value");
        point.fail_end = item.at("fail_end");
        point.pass_end = item.at("pass_end");
        point.estimated = item.at("estimated");
        point.widened = item.at("widened");
        point.runs = item.at("runs");
        point.reference_delay = item.at("reference_delay");
        point.cpu_seconds = item.at("cpu_seconds");
        if (point.ok && !(point.fail_end <= point.value && point.value <= point.pass_end))
          throw std::runtime_error("constraint point of " + point.arc + " lies outside its bracket");
        tables.constraint_points.push_back(point);
      }
    }
    if (document.contains("history_spreads")) {
      for (const auto& item : document.at("history_spreads")) {
        HistorySpread spread{item.at("arc"), item.at("slew"), {}, item.at("vdd"), item.at("vss"), item.at("ratio")};
        for (const auto& history : item.at("histories"))
          spread.histories.push_back({history.at("history"), history.at("vdd"), history.at("vss")});
        if (spread.histories.size() < 2) throw std::runtime_error("history spread of " + spread.arc + " has fewer than two histories");
        tables.history_spreads.push_back(spread);
      }
    }
    return tables;
  } catch (const json::exception& error) {
    throw std::runtime_error(path + ": " + error.what());
  }
}

}  // namespace crossrun::characterise
